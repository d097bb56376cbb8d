* trim: high gain across 2.3 to 2.6 GHz at tt's code and at the code that the calibration picks
.include "../circuits/lna.sp"
.include "../benches/fixture.sp"
.param vdd=1.8

Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* code 3, where the fixtures start and where tt calibrates
ac lin 301 2.3g 2.6g
let gain_db = db(v(out)) + 6.020599913
meas ac before_db find gain_db at=2.44g
wrdata trim_before.txt gain_db
let before_2440_db = before_db
print before_2440_db

* trim code, the largest high gain of a 2.44 GHz tone
setplot const
let trim_high = @v.xlna.vsupply[dc]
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

ac lin 301 2.3g 2.6g
let gain_db = db(v(out)) + 6.020599913
meas ac after_db find gain_db at=2.44g
wrdata trim_after.txt gain_db
let after_2440_db = after_db
let trim_code = const.best_code
print after_2440_db trim_code
.endc
.end
