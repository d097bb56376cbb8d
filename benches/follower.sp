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

* trim code, the largest high gain of a 2.44 GHz tone
let trim_high = @v.xlna.vsupply[dc]
setplot const
let best_gain = -1000
let best_code = 0
let best_level0 = 0
let best_level1 = 0
let best_level2 = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level0 = $b0 * const.trim_high
      let level1 = $b1 * const.trim_high
      let level2 = $b2 * const.trim_high
      alter v.xlna.vtrim0 dc=$&level0
      alter v.xlna.vtrim1 dc=$&level1
      alter v.xlna.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(out))
      if gain > const.best_gain
        let const.best_gain = gain
        let const.best_code = 4 * $b2 + 2 * $b1 + $b0
        let const.best_level0 = level0
        let const.best_level1 = level1
        let const.best_level2 = level2
      end
    end
  end
end
let level0 = const.best_level0
let level1 = const.best_level1
let level2 = const.best_level2
alter v.xlna.vtrim0 dc=$&level0
alter v.xlna.vtrim1 dc=$&level1
alter v.xlna.vtrim2 dc=$&level2
destroy all
ac lin 3 2.43g 2.45g
let follower = vdb(out) - vdb(xlna.xdut.tank)
meas ac a_f_db find follower at=2.44g
let trim_code = const.best_code
print trim_code
.endc
.end
