* diff_tran: a -40 dBm tone in high gain, the supply power and M1's margin in each half
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* -40 dBm available from 50 ohm is a 6.325 mV peak EMF
Vhigh high 0 {vdd}
Vs src 0 dc 0 sin(0 6.3246m 2.44g)
Rs src in 50
Xlna in out_p out_n high lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* M1's saturation voltage in each half from a bench probe, one of M1's
* fingers copied outside the LNA with its gate, source and drain following
* M1's, so the margin reads the same on the schematic and the extracted core
Eprobe_gp probe_gp 0 xlna.xdut.xpair.xhalf_p.gate 0 1
Eprobe_sp probe_sp 0 xlna.xdut.xpair.xhalf_p.source 0 1
Eprobe_dp probe_dp 0 xlna.xdut.xpair.xhalf_p.xcore.x 0 1
XMprobe_p probe_dp probe_gp probe_sp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
Eprobe_gn probe_gn 0 xlna.xdut.xpair.xhalf_n.gate 0 1
Eprobe_sn probe_sn 0 xlna.xdut.xpair.xhalf_n.source 0 1
Eprobe_dn probe_dn 0 xlna.xdut.xpair.xhalf_n.xcore.x 0 1
XMprobe_n probe_dn probe_gn probe_sn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* 40 ns from the operating point, read over the last 24 periods
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out_p) v(out_n) i(v.xlna.vsupply) v(xlna.xdut.xpair.xhalf_p.xcore.x) v(xlna.xdut.xpair.xhalf_p.source) v(xlna.xdut.xpair.xhalf_n.xcore.x) v(xlna.xdut.xpair.xhalf_n.source) @m.xmprobe_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xmprobe_n.msky130_fd_pr__nfet_01v8[vdsat]
tran 4p 40n 0 4p
let out = v(out_p) - v(out_n)
let supply = -i(v.xlna.vsupply)
let margin_p = v(xlna.xdut.xpair.xhalf_p.xcore.x) - v(xlna.xdut.xpair.xhalf_p.source) - @m.xmprobe_p.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = v(xlna.xdut.xpair.xhalf_n.xcore.x) - v(xlna.xdut.xpair.xhalf_n.source) - @m.xmprobe_n.msky130_fd_pr__nfet_01v8[vdsat]
wrdata tran.txt out supply margin_p margin_n
.endc
.end
