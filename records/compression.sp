* compression: gain of one 2.44 GHz tone against its level, in each mode
.include "../circuits/lna.sp"
.include "../benches/fixture.sp"
.param vdd=1.8
.param pin_dbm=-40

* pin_dbm available from 50 ohm, a peak EMF of 0.6325 V at 0 dBm
Vs src 0 dc 0 ac 1 sin(0 {sqrt(0.4) * pwr(10, pin_dbm / 20)} 2.44g)
Rs src in 50
Vlevel level 0 {vdd}
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

* The tone is read over 61 periods (25 ns) after 50 ns, and over the 25 ns
* before for the drift. The tolerances are those of the two-tone testbench,
* because a cubic fitted below -25 dBm rests on gain changes of 0.01 dB.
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
tran 4p 75n 20n 4p
wrdata tone_hg.txt v(src) v(out)
alter vlevel dc=0
tran 4p 75n 20n 4p
wrdata tone_lg.txt v(src) v(out)
.endc
.end
