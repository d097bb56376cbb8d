* diff_noise: noise figure of the differential output in each mode at 2.44 GHz
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* The source resistors sit at the circuit temperature, and the post script
* refers their noise to 290 K. The mixer loads are noiseless.
Vhigh high 0 {vdd}
Vlow low 0 0

Vs_hg src_hg 0 dc 0 ac 1
Rs_hg src_hg in_hg 50
Xhg in_hg out_p_hg out_n_hg high lna_diff_bench
Rl_p_hg out_p_hg 0 500 noisy=0
Cl_p_hg out_p_hg 0 300f
Rl_n_hg out_n_hg 0 500 noisy=0
Cl_n_hg out_n_hg 0 300f

Vs_lg src_lg 0 dc 0 ac 1
Rs_lg src_lg in_lg 50
Xlg in_lg out_p_lg out_n_lg low lna_diff_bench
Rl_p_lg out_p_lg 0 500 noisy=0
Cl_p_lg out_p_lg 0 300f
Rl_n_lg out_n_lg 0 500 noisy=0
Cl_n_lg out_n_lg 0 300f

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
      let gain = db(v(out_p_hg) - v(out_n_hg))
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
* each noise run leaves its spectrum in one plot and the totals in the next
noise v(out_p_hg, out_n_hg) vs_hg lin 3 2.40g 2.48g 1
setplot noise1
wrdata noise_hg.txt onoise_spectrum onoise_rs_hg
wrdata shares_hg.txt all
noise v(out_p_lg, out_n_lg) vs_lg lin 3 2.43g 2.45g 1
setplot noise3
wrdata noise_lg.txt onoise_spectrum onoise_rs_lg
wrdata shares_lg.txt all
let trim_code = const.best_code
print trim_code
.endc
.end
