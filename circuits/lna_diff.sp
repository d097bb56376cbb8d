* lna_diff: differential mudlark-gain, one input stage and core, a balun at the tank and two followers
.include "lna_input.sp"
.include "lna_core.sp"
.include "lna_diff_load.sp"
.include "lna_diff_follower.sp"
.include "lna_decap.sp"
.include "lna_esd.sp"

.subckt lna_diff rf_in out_p out_n gain en trim0 trim1 trim2 ibias vdd vss vss_out

Xinput rf_in gate source vss lna_input
Xcore gate source tank gain en ibias vbias_f vdd vss lna_core
Xload tank sec_p sec_n trim0 trim1 trim2 en vdd vss lna_diff_load

* Each follower gate is fed through the secondary's leakage inductance, and
* the pair into its capacitive loads turns negative near 11 GHz, so 30 ohm of
* poly in each gate damps it. The kit's nfet has no gate resistance of its own.
XRgate_p sec_p gate_p sky130_fd_pr__res_generic_po w=1.6 l=1
XRgate_n sec_n gate_n sky130_fd_pr__res_generic_po w=1.6 l=1

* two followers, each sinking about 2.1 mA
Xfollower_p gate_p out_p vbias_f vdd vss_out lna_diff_follower
Xfollower_n gate_n out_n vbias_f vdd vss_out lna_diff_follower
Xdecap vdd vss_out lna_decap
Xesd rf_in vdd vss vss_out lna_esd

* The top level's runs from the core to the balun and from the secondary to
* the followers stay estimates, because the top level is not drawn. The
* outputs' wiring is in the drawn followers.
Cw_tank tank vss 40f
Cw_sec_p sec_p vss 30f
Cw_sec_n sec_n vss 30f
.ends lna_diff
