* ramp: the rail clamp on a 10 us and a 100 ns power-up, and its leakage once settled
.include "../circuits/lna_esd.sp"
.param vdd=1.8
.param fast_ramp=100n

* package as in fixture.sp, rf_in on its 50 ohm source
.subckt packaged supply
Lbond supply bond 1n
Rbond bond vdd 0.5
Lgnd vss gnd_in 0.3n
Rgnd gnd_in 0 0.1
Lgnd_out vss_out gnd_out 0.3n
Rgnd_out gnd_out 0 0.1
Rs rf_in 0 50
Xesd rf_in vdd vss vss_out lna_esd
.ends packaged

Vsupply supply 0 pwl(0 0 10u {vdd})
Xslow supply packaged

* A hot plug or a fast regulator
Vsupply_fast supply_fast 0 pwl(0 0 {fast_ramp} {vdd})
Xfast supply_fast packaged

.control
set num_threads=1
save i(vsupply) v(xslow.vdd) v(xslow.xesd.drive)
+ @m.xslow.xesd.xmclamp1.msky130_fd_pr__nfet_01v8[id]
+ @m.xslow.xesd.xmclamp2.msky130_fd_pr__nfet_01v8[id]
+ @m.xslow.xesd.xmclamp3.msky130_fd_pr__nfet_01v8[id]
+ @m.xfast.xesd.xmclamp1.msky130_fd_pr__nfet_01v8[id]
+ @m.xfast.xesd.xmclamp2.msky130_fd_pr__nfet_01v8[id]
+ @m.xfast.xesd.xmclamp3.msky130_fd_pr__nfet_01v8[id]
tran 5n 30u 0 20n

* The trigger settles within ten time constants of the slow ramp's end, so
* the last 5 us are the settled state.
let clamp = @m.xslow.xesd.xmclamp1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xslow.xesd.xmclamp2.msky130_fd_pr__nfet_01v8[id]
+ + @m.xslow.xesd.xmclamp3.msky130_fd_pr__nfet_01v8[id]
let block = -i(vsupply)
meas tran clamp_peak_a max clamp from=0 to=12u
meas tran clamp_settled_a avg clamp from=25u to=30u
meas tran block_settled_a avg block from=25u to=30u
meas tran drive_settled_v max v(xslow.xesd.drive) from=25u to=30u
meas tran vdd_settled_v avg v(xslow.vdd) from=25u to=30u
let clamp_peak_ua = 1e6 * clamp_peak_a
let clamp_leak_na = 1e9 * clamp_settled_a
let block_leak_na = 1e9 * block_settled_a
let drive_settled_mv = 1e3 * drive_settled_v
print clamp_peak_ua clamp_leak_na block_leak_na drive_settled_mv vdd_settled_v

* fast ramp
* A clamp still on at 5.1 us, 5 us after the 100 ns ramp and five trigger
* time constants, is held on by the supply rather than by its trigger.
let fast = @m.xfast.xesd.xmclamp1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xfast.xesd.xmclamp2.msky130_fd_pr__nfet_01v8[id]
+ + @m.xfast.xesd.xmclamp3.msky130_fd_pr__nfet_01v8[id]
meas tran fast_peak_a max fast from=0 to=12u
meas tran fast_after_a find fast at=5.1u
let fast_peak_ma = 1e3 * fast_peak_a
let fast_after_ua = 1e6 * fast_after_a
print fast_peak_ma fast_after_ua
.endc
.end
