* lna: mudlark-gain top level
.include "lna_input.sp"
.include "lna_core.sp"
.include "lna_load.sp"
.include "lna_follower.sp"
.include "lna_decap.sp"
.include "lna_esd.sp"

* vss is the ground of the input stage, the bias and the core, and Ls returns
* there. vss_out takes the follower's sink and the vdd decap, so the output
* current never crosses the input stage's downbond.
.subckt lna rf_in rf_out gain en trim0 trim1 trim2 ibias vdd vss vss_out

Xinput rf_in gate source vss lna_input
Xcore gate source tank gain en ibias vbias_f vdd vss lna_core
Xload tank trim0 trim1 trim2 en vdd vss lna_load
Xfollower tank rf_out vbias_f vdd vss_out lna_follower
Xdecap vdd vss_out lna_decap
Xesd rf_in vdd vss vss_out lna_esd

* The tank run between the core, the load and the follower stays an estimate,
* because the top level is not drawn. rf_out's wiring is in the drawn follower.
Cw_tank tank vss 40f
.ends lna
