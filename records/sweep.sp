* sweep: gain into the mixer load, S11 and noise figure against frequency
.include "../circuits/lna.sp"
.include "../benches/fixture.sp"
.param vdd=1.8

* One copy in each mode. The mixer load is noiseless, as in the noise bench,
* and the source resistors sit at the circuit temperature.
Vhigh high 0 {vdd}
Vlow low 0 0

Vs_hg src_hg 0 dc 0 ac 1
Rs_hg src_hg in_hg 50
Xhg in_hg out_hg high lna_bench
Rl_hg out_hg 0 500 noisy=0
Cl_hg out_hg 0 300f

Vs_lg src_lg 0 dc 0 ac 1
Rs_lg src_lg in_lg 50
Xlg in_lg out_lg low lna_bench
Rl_lg out_lg 0 500 noisy=0
Cl_lg out_lg 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* trim code, the largest high gain of a 2.44 GHz tone
let trim_high = @v.xhg.vsupply[dc]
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
      alter v.xhg.vtrim0 dc=$&level0
      alter v.xhg.vtrim1 dc=$&level1
      alter v.xhg.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(out_hg))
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
alter v.xhg.vtrim0 dc=$&level0
alter v.xhg.vtrim1 dc=$&level1
alter v.xhg.vtrim2 dc=$&level2
alter v.xlg.vtrim0 dc=$&level0
alter v.xlg.vtrim1 dc=$&level1
alter v.xlg.vtrim2 dc=$&level2
destroy all

* gain over half the EMF of 1 V, and S11 = 2 V(in) - 1
ac lin 991 0.1g 10g
let gain_hg_db = vdb(out_hg) + 6.020599913
let gain_lg_db = vdb(out_lg) + 6.020599913
let s11_hg_db = db(2 * v(in_hg) - 1)
let s11_lg_db = db(2 * v(in_lg) - 1)
wrdata response.txt gain_hg_db gain_lg_db s11_hg_db s11_lg_db

* 20 MHz steps put a point on 2.44 GHz
noise v(out_hg) vs_hg lin 151 1g 4g 1
setplot noise1
wrdata noise_hg.txt onoise_spectrum onoise_rs_hg
noise v(out_lg) vs_lg lin 151 1g 4g 1
setplot noise3
wrdata noise_lg.txt onoise_spectrum onoise_rs_lg
.endc
.end
