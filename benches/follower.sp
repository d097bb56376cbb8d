* follower: follower gain from the tank into the mixer load at 2.44 GHz
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* The follower is measured in place, so it carries its real bias, tank and load.
Vhigh high 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out high lna_bench
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1
ac lin 3 2.43g 2.45g
let follower = vdb(out) - vdb(xlna.xdut.tank)
meas ac a_f_db find follower at=2.44g
.endc
.end
