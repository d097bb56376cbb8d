* noise: noise figure in each mode at 2.44 GHz
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* The source resistors sit at the circuit temperature, and noise_post.tcl
* refers their noise to 290 K. The mixer load is noiseless.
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
* each noise run leaves its spectrum in one plot and the totals in the next
noise v(out_hg) vs_hg lin 3 2.43g 2.45g 1
setplot noise1
wrdata noise_hg.txt onoise_spectrum onoise_rs_hg
wrdata shares_hg.txt all
noise v(out_lg) vs_lg lin 3 2.43g 2.45g 1
setplot noise3
wrdata noise_lg.txt onoise_spectrum onoise_rs_lg
wrdata shares_lg.txt all
.endc
.end
