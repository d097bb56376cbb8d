* ac: gain in each mode and the gain step at 2.44 GHz
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* one copy a mode, on the bond wire and on an ideal supply
Vhigh high 0 {vdd}
Vlow low 0 0

Vs_hg src_hg 0 dc 0 ac 1
Rs_hg src_hg in_hg 50
Xhg in_hg out_hg high lna_bench
Rl_hg out_hg 0 500
Cl_hg out_hg 0 300f

Vs_lg src_lg 0 dc 0 ac 1
Rs_lg src_lg in_lg 50
Xlg in_lg out_lg low lna_bench
Rl_lg out_lg 0 500
Cl_lg out_lg 0 300f

Vs_hi src_hi 0 dc 0 ac 1
Rs_hi src_hi in_hi 50
Xhi in_hi out_hi high lna_bench_ideal
Rl_hi out_hi 0 500
Cl_hi out_hi 0 300f

Vs_li src_li 0 dc 0 ac 1
Rs_li src_li in_li 50
Xli in_li out_li low lna_bench_ideal
Rl_li out_li 0 500
Cl_li out_li 0 300f

.control
set num_threads=1
ac lin 3 2.43g 2.45g

* gain is the load voltage over half the source EMF of 1 V
meas ac out_hg_db find vdb(out_hg) at=2.44g
meas ac out_lg_db find vdb(out_lg) at=2.44g
meas ac out_hi_db find vdb(out_hi) at=2.44g
meas ac out_li_db find vdb(out_li) at=2.44g
let gain_hg_db = out_hg_db + 6.020599913
let gain_lg_db = out_lg_db + 6.020599913
let step_db = gain_hg_db - gain_lg_db
let step_ideal_supply_db = out_hi_db - out_li_db
let step_supply_error_db = abs(step_db - step_ideal_supply_db)
print gain_hg_db gain_lg_db step_db step_ideal_supply_db step_supply_error_db
.endc
.end
