* tran: a -40 dBm tone through both gain toggles
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* -40 dBm available from 50 ohm is a 6.325 mV peak EMF
Vs src 0 dc 0 sin(0 6.3246m 2.44g)
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

* high gain, low from 100 ns, high again from 250 ns, 1 ns edges
Vlevel level 0 pwl(0 {vdd} 100n {vdd} 101n 0 250n 0 251n {vdd})

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) i(v.xlna.vsupply) v(xlna.xdut.xcore.vcas) v(xlna.xdut.xcore.x) @m.xlna.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
tran 4p 400n 0 4p
let supply = -i(v.xlna.vsupply)
let vcas = v(xlna.xdut.xcore.vcas)
let margin = v(xlna.xdut.xcore.x) - @m.xlna.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
wrdata tran.txt v(out) supply vcas margin
.endc
.end
