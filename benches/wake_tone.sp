* wake_tone: a -40 dBm tone at rf_out through the wake-up, the direct check of powerdown.sp's wake_us
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* The run starts from the operating point with en low, the settled off state,
* and en rises at 50 ns. The tone runs throughout.
Vlevel level 0 {vdd}
Ven enable 0 pwl(0 0 50n 0 51n {vdd})
Vs src 0 dc 0 sin(0 6.3246m 2.44g)
Rs src in 50
Xlna in out level enable lna_bench_switched
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(out)

* 20 ps is 20 points a period. The trapezoidal rule then reads the gain a
* little off, but alike at every point of the run, and the settling is read
* against the run's own end.
tran 20p 7.05u 0 20p
wrdata wake_tone.txt v(out)
.endc
.end
