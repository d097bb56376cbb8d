* two_tone: equal tones at 2.44 and 2.48 GHz, read at 2.44 and 2.40 GHz
.include "../circuits/lna.sp"
.include "../benches/fixture.sp"
.param vdd=1.8
.param pin_dbm=-40

* Each tone has pin_dbm available from 50 ohm, so its peak EMF is
* sqrt(8 * 50 ohm * 1 mW) = 0.6325 V at 0 dBm.
Vlow src mid dc 0 ac 1 sin(0 {sqrt(0.4) * pwr(10, pin_dbm / 20)} 2.44g)
Vhigh mid 0 dc 0 sin(0 {sqrt(0.4) * pwr(10, pin_dbm / 20)} 2.48g)
Rs src in 50
Vlevel level 0 {vdd}
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

* Every product falls on a multiple of 40 MHz, so each 25 ns beat period is
* read with exact bins. A step that follows the truncation control puts its
* own products on the spectrum, so trtol is raised until the control leaves
* the 4 ps step alone (a 2 ps step moved the products by 0.02 dB). The product
* in low gain is below 0.1 uV at -45 dBm, and the default tolerances moved it
* by more than 1 dB there, so they are tightened. Two beat periods are read
* after 50 ns of settling.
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
set wr_vecnames
set wr_singlescale
option reltol=1e-5 abstol=1e-16 vntol=1e-10 trtol=1000
save v(src) v(out)
tran 4p 100n 45n 4p
wrdata tones_hg.txt v(src) v(out)
alter vlevel dc=0
tran 4p 100n 45n 4p
wrdata tones_lg.txt v(src) v(out)
.endc
.end
