matched 6 dB resistive pi pad, noise figure reference
* A 50 ohm source drives a 6 dB pi pad loaded by a noiseless 50 ohm
* resistor.  For a matched pad of loss L at temperature T the noise
* figure is F = 1 + (L - 1) * T / 290, so 6.0 dB at 290 K.
* Pad for K = 10^(6/20): shunt 50*(K+1)/(K-1), series 50*(K^2-1)/(2*K).
* The test copies this deck and rewrites the .temp line.
vsrc in 0 dc 0 ac 1
rs in a 50
rp1 a 0 150.476
rser a out 37.352
rp2 out 0 150.476
rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vsrc lin 3 2.4e9 2.48e9 1
setplot noise1
wrdata pad_noise.txt onoise_spectrum onoise_rs
.endc
.end
