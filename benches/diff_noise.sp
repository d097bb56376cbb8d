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
* each noise run leaves its spectrum in one plot and the totals in the next
noise v(out_p_hg, out_n_hg) vs_hg lin 3 2.43g 2.45g 1
setplot noise1
wrdata noise_hg.txt onoise_spectrum onoise_rs_hg
wrdata shares_hg.txt all
noise v(out_p_lg, out_n_lg) vs_lg lin 3 2.43g 2.45g 1
setplot noise3
wrdata noise_lg.txt onoise_spectrum onoise_rs_lg
wrdata shares_lg.txt all
.endc
.end
