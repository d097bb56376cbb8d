* lna_diff: differential mudlark-gain, a lattice balun in front of two lna halves
.include "lna.sp"
.include "balun.sp"
.include "bias_split.sp"

* The two halves with their bias, without the balun. The common-mode
* testbench drives this pair with both inputs tied.
* Each core runs at 80 uA of reference, so M1 carries 35 times that, and the
* follower sink, 30 um wide, copies 7.5 times its bias diode. Lg, Ls and C_tune keep
* their single-ended values, because S11 stays at -16 dB or better at every
* corner with the balun in front and the tank still peaks in band.
.subckt lna_pair in_p in_n out_p out_n gain ibias vdd vss vss_out
Xsplit ibias ibias_p ibias_n vdd vss bias_split
Xhalf_p in_p out_p gain ibias_p vdd vss vss_out lna lg=5.99n ls=0.526n sink_w=30 tune=25
Xhalf_n in_n out_n gain ibias_n vdd vss vss_out lna lg=5.99n ls=0.526n sink_w=30 tune=25
.ends lna_pair

.subckt lna_diff rf_in out_p out_n gain ibias vdd vss vss_out
Xbalun rf_in in_p in_n vss balun
Xpair in_p in_n out_p out_n gain ibias vdd vss vss_out lna_pair
.ends lna_diff
