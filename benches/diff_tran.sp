* diff_tran: a -40 dBm tone in high gain after a kick, the supply power, M1's margin and the followers' headroom
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* -40 dBm available from 50 ohm is a 6.325 mV peak EMF
Vhigh high 0 {vdd}
Vs src 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rs src in 50
Xlna in out_p out_n high lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* a 30 fC kick across the follower gates at 0.5 ns, so that a pair that
* rings above the band shows in the reading window
Ikick xlna.xdut.gate_p xlna.xdut.gate_n pulse(0 1m 0.5n 10p 10p 20p)

* M1's saturation voltage from a bench probe, one of M1's fingers copied
* outside the LNA with its gate, source and drain following M1's, so the
* margin reads the same on the schematic and the extracted layout
Eprobe_g probe_g 0 xlna.xdut.gate 0 1
Eprobe_s probe_s 0 xlna.xdut.source 0 1
Eprobe_d probe_d 0 xlna.xdut.xcore.x 0 1
XMprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* each sink's saturation voltage the same way, from one of its fingers
Eprobe_sink_p probe_sink_p 0 xlna.xdut.xfollower_p.sink_gate 0 1
Eprobe_sink_n probe_sink_n 0 xlna.xdut.xfollower_n.sink_gate 0 1
Eprobe_fs_p probe_fs_p 0 xlna.xdut.xfollower_p.fs 0 1
Eprobe_fs_n probe_fs_n 0 xlna.xdut.xfollower_n.fs 0 1
Eprobe_vss_out probe_vss_out 0 xlna.vss_out 0 1
XMsink_p probe_fs_p probe_sink_p probe_vss_out probe_vss_out sky130_fd_pr__nfet_01v8
+ w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink_n probe_fs_n probe_sink_n probe_vss_out probe_vss_out sky130_fd_pr__nfet_01v8
+ w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 40 ns from the operating point, read over the last 24 periods
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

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
      let gain = db(v(out_p) - v(out_n))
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
save v(out_p) v(out_n) i(v.xlna.vsupply) v(xlna.xdut.xcore.x) v(xlna.xdut.source) @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xlna.xdut.xfollower_p.fs) v(xlna.xdut.xfollower_n.fs) v(xlna.vss_out)
+ @m.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xmsink_n.msky130_fd_pr__nfet_01v8[vdsat]
tran 4p 40n 0 4p
let out = v(out_p) - v(out_n)
let supply = -i(v.xlna.vsupply)
let margin = v(xlna.xdut.xcore.x) - v(xlna.xdut.source) - @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_p = v(xlna.xdut.xfollower_p.fs) - v(xlna.vss_out) - @m.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_n = v(xlna.xdut.xfollower_n.fs) - v(xlna.vss_out) - @m.xmsink_n.msky130_fd_pr__nfet_01v8[vdsat]
wrdata tran.txt out supply margin sink_margin_p sink_margin_n
let trim_code = const.best_code
print trim_code
.endc
.end
