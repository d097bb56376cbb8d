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

* M1's saturation voltage from a bench probe: one of M1's fingers, copied
* outside the LNA, whose gate, source and drain follow M1's, so the margin
* reads the same on the schematic and on the extracted core
Eprobe_g probe_g 0 xlna.xdut.gate 0 1
Eprobe_s probe_s 0 xlna.xdut.source 0 1
Eprobe_d probe_d 0 xlna.xdut.xcore.x 0 1
XMprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* high gain, low from 100 ns, high again from 250 ns, 1 ns edges
Vlevel level 0 pwl(0 {vdd} 100n {vdd} 101n 0 250n 0 251n {vdd})

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) i(v.xlna.vsupply) v(xlna.xdut.xcore.vcas) v(xlna.xdut.xcore.x) v(xlna.xdut.source) @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
tran 4p 400n 0 4p
let supply = -i(v.xlna.vsupply)
let vcas = v(xlna.xdut.xcore.vcas)
let margin = v(xlna.xdut.xcore.x) - v(xlna.xdut.source) - @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
wrdata tran.txt v(out) supply vcas margin
.endc
.end
