* diff_powerdown_windows: the bias moves that each cost 0.1 dB of differential high gain, for diff_powerdown.sp
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out_p out_n level lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* DC-only forcing of each watched node, a source behind 1 H, which leaves the
* node's AC as it is. Each branch starts open (1e12 ohm) and is closed in turn.
Vf_vcas f_vcas 0 0
Lf_vcas f_vcas lf_vcas 1
Rf_vcas lf_vcas xlna.xdut.xcore.vcas 1e12
Vf_x f_x 0 0
Lf_x f_x lf_x 1
Rf_x lf_x xlna.xdut.xcore.x 1e12
Vf_tank f_tank 0 0
Lf_tank f_tank lf_tank 1
Rf_tank lf_tank xlna.xdut.xload.vdd_tank 1e12
Vf_bias f_bias 0 0
Lf_bias f_bias lf_bias 1
Rf_bias lf_bias xlna.xdut.vbias_f 1e12

* the p follower's sink current from one of its 14 fingers, as in diff_powerdown.sp
Eprobe_sink probe_sink 0 xlna.xdut.xfollower_p.sink_gate 0 1
Eprobe_fs probe_fs 0 xlna.xdut.xfollower_p.fs 0 1
Eprobe_vss_out probe_vss_out 0 xlna.vss_out 0 1
XMsink probe_fs probe_sink probe_vss_out probe_vss_out sky130_fd_pr__nfet_01v8
+ w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
* The running values live in the const plot, because a vector made with let
* otherwise belongs to the plot of the last analysis.
setplot const
let limit_db = 0.1
let m1_0 = 0
let sink_0 = 0
let vcas_0 = 0
let x_0 = 0
let tank_0 = 0
let bias_0 = 0
let g_ref = 0
let inside = 0
let outside = 0
let step = 0
let middle = 0
let level = 0
let nominal = 0

* settled values
op
let const.m1_0 = i(l.xlna.xdut.xinput.xls.l1)
let const.sink_0 = @m.xmsink.msky130_fd_pr__nfet_01v8[id]
let const.vcas_0 = v(xlna.xdut.xcore.vcas)
let const.x_0 = v(xlna.xdut.xcore.x)
let const.tank_0 = v(xlna.xdut.xload.vdd_tank)
let const.bias_0 = v(xlna.xdut.vbias_f)

* Each node is forced at its settled value, then moved in 5 mV steps in each
* direction until the gain has moved by limit_db, and the last step is halved
* eight times. A node that the gain ignores stops at 400 mV.
foreach node vcas x tank bias
  let const.nominal = const.{$node}_0
  alter vf_{$node} dc = $&const.nominal
  alter rf_{$node} resistance = 1e-3
  ac lin 1 2.44g 2.44g
  let const.g_ref = db(v(out_p) - v(out_n))
  foreach sense -1 1
    let const.inside = 0
    let const.outside = 0
    let const.step = 0
    while const.step < 80
      let const.step = const.step + 1
      let const.outside = 0.005 * const.step
      let const.level = const.{$node}_0 + $sense * const.outside
      alter vf_{$node} dc = $&const.level
      ac lin 1 2.44g 2.44g
      if abs(db(v(out_p) - v(out_n)) - const.g_ref) >= const.limit_db
        break
      end
      let const.inside = const.outside
    end
    repeat 8
      let const.middle = (const.inside + const.outside) / 2
      let const.level = const.{$node}_0 + $sense * const.middle
      alter vf_{$node} dc = $&const.level
      ac lin 1 2.44g 2.44g
      if abs(db(v(out_p) - v(out_n)) - const.g_ref) >= const.limit_db
        let const.outside = const.middle
      else
        let const.inside = const.middle
      end
    end
    let const.level = const.{$node}_0 + $sense * const.inside
    alter vf_{$node} dc = $&const.level
    op
    let window_mv = 1e3 * const.inside
    let sink_pct = 100 * abs(@m.xmsink.msky130_fd_pr__nfet_01v8[id] / const.sink_0 - 1)
    echo "window $node $sense"
    print window_mv sink_pct
  end
  alter vf_{$node} dc = $&const.nominal
  alter rf_{$node} resistance = 1e12
end

* M1's current, through the reference, with vcas and vbias_f held
alter vf_vcas dc = $&const.vcas_0
alter rf_vcas resistance = 1e-3
alter vf_bias dc = $&const.bias_0
alter rf_bias resistance = 1e-3
ac lin 1 2.44g 2.44g
let const.g_ref = db(v(out_p) - v(out_n))
foreach sense -1 1
  let const.inside = 0
  let const.outside = 0
  let const.step = 0
  while const.step < 80
    let const.step = const.step + 1
    let const.outside = 0.0025 * const.step
    let const.level = 100u * (1 + $sense * const.outside)
    alter i.xlna.iref dc = $&const.level
    ac lin 1 2.44g 2.44g
    if abs(db(v(out_p) - v(out_n)) - const.g_ref) >= const.limit_db
      break
    end
    let const.inside = const.outside
  end
  repeat 8
    let const.middle = (const.inside + const.outside) / 2
    let const.level = 100u * (1 + $sense * const.middle)
    alter i.xlna.iref dc = $&const.level
    ac lin 1 2.44g 2.44g
    if abs(db(v(out_p) - v(out_n)) - const.g_ref) >= const.limit_db
      let const.outside = const.middle
    else
      let const.inside = const.middle
    end
  end
  let const.level = 100u * (1 + $sense * const.inside)
  alter i.xlna.iref dc = $&const.level
  op
  let m1_pct = 100 * abs(i(l.xlna.xdut.xinput.xls.l1) / const.m1_0 - 1)
  echo "window m1 $sense"
  print m1_pct
end
.endc
.end
