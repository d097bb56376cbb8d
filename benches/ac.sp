* ac: gain in each mode and the gain step at 2.44 GHz
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* One copy is read in both modes, so the step is one die's step.
Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1

* package
let level_high = @vlevel[dc]
ac lin 3 2.43g 2.45g
meas ac out_hg_db find vdb(out) at=2.44g
alter vlevel dc=0
ac lin 3 2.43g 2.45g
meas ac out_lg_db find vdb(out) at=2.44g

* the same copy on an ideal supply, its vdd bond set to zero; the ground
* bonds stay, because the input stage's downbond is part of the input loop
alter l.xlna.lbond inductance=0
alter r.xlna.rbond resistance=0
ac lin 3 2.43g 2.45g
meas ac out_li_db find vdb(out) at=2.44g
alter vlevel dc=$&level_high
ac lin 3 2.43g 2.45g
meas ac out_hi_db find vdb(out) at=2.44g

* and with the ground bonds set to zero too, for the share they take
alter l.xlna.lgnd inductance=0
alter r.xlna.rgnd resistance=0
alter l.xlna.lgnd_out inductance=0
alter r.xlna.rgnd_out resistance=0
ac lin 3 2.43g 2.45g
meas ac out_hn_db find vdb(out) at=2.44g
alter vlevel dc=0
ac lin 3 2.43g 2.45g
meas ac out_ln_db find vdb(out) at=2.44g

* gain is the load voltage over half the source EMF of 1 V
* Each measure stays in its own plot, ac1 to ac6 in the order run.
let gain_hg_db = ac1.out_hg_db + 6.020599913
let gain_lg_db = ac2.out_lg_db + 6.020599913
let step_db = gain_hg_db - gain_lg_db
let step_ideal_supply_db = ac4.out_hi_db - ac3.out_li_db
let step_supply_error_db = abs(step_db - step_ideal_supply_db)
let step_no_bonds_db = ac5.out_hn_db - ac6.out_ln_db
print gain_hg_db gain_lg_db step_db step_ideal_supply_db step_supply_error_db step_no_bonds_db
.endc
.end
