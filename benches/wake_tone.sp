* wake_tone: a -40 dBm tone at rf_out through the wake-up, the direct check of powerdown.sp's wake_us
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* The run starts from the operating point with en low, the settled off state,
* and en rises at 50 ns. The tone runs throughout.
Vlevel level 0 {vdd}
Ven enable 0 pwl(0 0 50n 0 51n {vdd})
Vs src 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rs src in 50
Xlna in out level enable lna_bench_switched
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12

* trim code, the largest high gain of a 2.44 GHz tone
* en is held high for it, and then given back its step
let trim_high = @v.xlna.vsupply[dc]
alter @ven[pwl] = [ 0 $&trim_high 1n $&trim_high ]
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
alter @ven[pwl] = [ 0 0 50n 0 51n $&trim_high ]
destroy all
save v(out)

* 20 ps is 20 points a period. The trapezoidal rule then reads the gain a
* little off, but alike at every point of the run, and the settling is read
* against the run's own end.
tran 20p 7.05u 0 20p
wrdata wake_tone.txt v(out)
.endc
.end
