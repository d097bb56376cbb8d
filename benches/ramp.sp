* ramp: the rail clamp on a 10 us power-up, and its leakage once settled
.include "../circuits/lna_esd.sp"
.param vdd=1.8

* package as in fixture.sp, rf_in on its 50 ohm source
Vsupply supply 0 pwl(0 0 10u {vdd})
Lbond supply bond 1n
Rbond bond vdd 0.5
Lgnd vss gnd_in 0.3n
Rgnd gnd_in 0 0.1
Lgnd_out vss_out gnd_out 0.3n
Rgnd_out gnd_out 0 0.1
Rs rf_in 0 50
Xesd rf_in vdd vss vss_out lna_esd

.control
set num_threads=1
save i(vsupply) v(vdd) v(xesd.drive) @m.xesd.xmclamp.msky130_fd_pr__nfet_01v8[id]
tran 20n 30u 0 20n

* The trigger settles within ten time constants of the ramp's end, so the
* last 5 us are the settled state.
let clamp = @m.xesd.xmclamp.msky130_fd_pr__nfet_01v8[id]
let block = -i(vsupply)
meas tran clamp_peak_a max clamp from=0 to=12u
meas tran clamp_settled_a avg clamp from=25u to=30u
meas tran block_settled_a avg block from=25u to=30u
meas tran drive_settled_v max v(xesd.drive) from=25u to=30u
meas tran vdd_settled_v avg v(vdd) from=25u to=30u
let clamp_peak_ua = 1e6 * clamp_peak_a
let clamp_leak_na = 1e9 * clamp_settled_a
let block_leak_na = 1e9 * block_settled_a
let drive_settled_mv = 1e3 * drive_settled_v
print clamp_peak_ua clamp_leak_na block_leak_na drive_settled_mv vdd_settled_v
.endc
.end
