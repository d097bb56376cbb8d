* compression: gain of one 2.44 GHz tone against its level, in each mode
.include "../circuits/lna.sp"
.include "../benches/fixture.sp"
.param vdd=1.8
.param pin_dbm=-40

* pin_dbm available from 50 ohm, a peak EMF of 0.6325 V at 0 dBm
Vs src 0 dc 0 sin(0 {sqrt(0.4) * pwr(10, pin_dbm / 20)} 2.44g)
Rs src in 50
Vlevel level 0 {vdd}
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

* The tone is read over 61 periods (25 ns) after 50 ns, and over the 25 ns
* before for the drift. The tolerances are those of the two-tone testbench,
* because a cubic fitted below -25 dBm rests on gain changes of 0.01 dB.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-5 abstol=1e-16 vntol=1e-10 trtol=1000
save v(src) v(out)
tran 4p 75n 20n 4p
wrdata tone_hg.txt v(src) v(out)
alter vlevel dc=0
tran 4p 75n 20n 4p
wrdata tone_lg.txt v(src) v(out)
.endc
.end
