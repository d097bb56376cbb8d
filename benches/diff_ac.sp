* diff_ac: differential gain in each mode, the gain step and the balun at 2.44 GHz
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* One copy is read in both modes, so the step is one die's step.
Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out_p out_n level lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* the balun alone into 50 ohm a side, for its own loss
Vb srcb 0 dc 0 ac 1
Rb srcb inb 50
Xbalun inb outb_p outb_n 0 balun
Rb_p outb_p 0 50
Rb_n outb_n 0 50

.control
set num_threads=1

ac lin 3 2.43g 2.45g
let out_hg = v(out_p) - v(out_n)
meas ac out_hg_db find vdb(out_hg) at=2.44g

* balun: loss into its own loads, and imbalance at the halves' inputs
let delivered = (mag(v(outb_p))^2 + mag(v(outb_n))^2) / 50
let loss_db = -10 * log10(delivered / (1 / 200))
meas ac balun_loss_db find loss_db at=2.44g
let ratio = v(xlna.xdut.in_p) / v(xlna.xdut.in_n)
let ratio_db = db(ratio)
let ratio_deg = 180 / pi * cph(ratio)
meas ac ratio_db_at find ratio_db at=2.44g
meas ac ratio_deg_at find ratio_deg at=2.44g

alter vlevel dc=0
ac lin 3 2.43g 2.45g
let out_lg = v(out_p) - v(out_n)
meas ac out_lg_db find vdb(out_lg) at=2.44g

* gain is the differential load voltage over half the source EMF of 1 V
let gain_hg_db = ac1.out_hg_db + 6.020599913
let gain_lg_db = ac2.out_lg_db + 6.020599913
let step_db = gain_hg_db - gain_lg_db
let balun_loss_db = ac1.balun_loss_db
let balun_imbalance_db = ac1.ratio_db_at
let balun_phase_error_deg = abs(ac1.ratio_deg_at) - 180
print gain_hg_db gain_lg_db step_db balun_loss_db balun_imbalance_db balun_phase_error_deg
.endc
.end
