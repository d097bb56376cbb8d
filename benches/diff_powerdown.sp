* diff_powerdown: supply current of lna_diff with en low, and its wake-up once en rises again
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* on from the operating point, en falls at 1 us, off for 60 us, en rises at 61 us
.param t_off=1u t_on=61u t_end=71u
Vlevel level 0 {vdd}
Ven enable 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 1n} 0 {t_on} 0 {t_on + 1n} {vdd})
Xlna in out_p out_n level enable lna_diff_bench_switched
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* Two -40 dBm bursts of 37 periods (15.2 ns), 5 us after en rises and at the
* end, each a tone that starts and an equal one in antiphase that starts 37
* periods later. -40 dBm available from 50 ohm is a 6.325 mV peak EMF.
.param f0=2.44g burst={37 / f0} t_early={t_on + 5u} t_late={t_end - 20n}
Vb1 src b1 dc 0 ac 1 sin(0 6.3246m {f0} {t_early})
Vb2 b1 b2 dc 0 sin(0 -6.3246m {f0} {t_early + burst})
Vb3 b2 b3 dc 0 sin(0 6.3246m {f0} {t_late})
Vb4 b3 0 dc 0 sin(0 -6.3246m {f0} {t_late + burst})
Rs src in 50

* Step pacer. The 20 ns steps that suit the rest of the run would skip the
* bursts, and the tone is too small for the step control to notice, so a 1 V
* tone at four times f0 into a lone RC holds the steps near 13 ps from 8
* periods before each burst to its end. It touches nothing else. The step
* control misses a tone that starts during a long step, so a zero PWL with
* two corners 10 ps apart cuts the step to 1 ps as each pacer tone starts.
.param pace_early={t_early - 8 / f0} pace_late={t_late - 8 / f0}
Vp1 pace pace_a dc 0 sin(0 1 {4 * f0} {pace_early})
Vp2 pace_a pace_b dc 0 sin(0 -1 {4 * f0} {t_early + burst})
Vp3 pace_b pace_c dc 0 sin(0 1 {4 * f0} {pace_late})
Vp4 pace_c pace_d dc 0 sin(0 -1 {4 * f0} {t_late + burst})
Vp5 pace_d 0 pwl(0 0 {pace_early} 0 {pace_early + 10p} 0 {pace_late} 0 {pace_late + 10p} 0)
Rpace pace pace_cap 100
Cpace pace_cap 0 1p

* Each follower's sink current from one of its 14 fingers, copied outside
* the LNA with the sink's gate, drain and source following, so it reads the
* same on the schematic and the extracted followers
Eprobe_sink_p probe_sink_p 0 xlna.xdut.xfollower_p.sink_gate 0 1
Eprobe_fs_p probe_fs_p 0 xlna.xdut.xfollower_p.fs 0 1
Eprobe_sink_n probe_sink_n 0 xlna.xdut.xfollower_n.sink_gate 0 1
Eprobe_fs_n probe_fs_n 0 xlna.xdut.xfollower_n.fs 0 1
Eprobe_vss_out probe_vss_out 0 xlna.vss_out 0 1
XMsink_p probe_fs_p probe_sink_p probe_vss_out probe_vss_out sky130_fd_pr__nfet_01v8
+ w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink_n probe_fs_n probe_sink_n probe_vss_out probe_vss_out sky130_fd_pr__nfet_01v8
+ w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The pfet mirror's copies hold the whole supply while off, so they are
* copied the same way, drains on vcas and vbias_f. Their gate, pb, is pulled
* to vdd while off and is no port, so the copies take vdd on the gate and
* read right in the off state only.
Eprobe_vdd probe_vdd 0 xlna.vdd 0 1
Eprobe_vcas probe_vcas 0 xlna.xdut.xcore.vcas 0 1
Eprobe_vbias_f probe_vbias_f 0 xlna.xdut.vbias_f 0 1
XMp1 probe_vcas probe_vdd probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48
+ ad=34.8 as=36.25 pd=13.92 ps=24.5
XMp2 probe_vbias_f probe_vdd probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16
+ ad=11.6 as=13.05 pd=4.64 ps=15.22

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
save v(out_p) v(out_n) i(v.xlna.vsupply) i(vlevel) i(ven) v(xlna.vdd) v(xlna.ibias) v(xlna.xdut.gate)
+ v(xlna.xdut.xcore.vcas) v(xlna.xdut.xcore.x) v(xlna.xdut.xload.vdd_tank)
+ i(l.xlna.xdut.xinput.xls.l1) @m.xmsink_p.msky130_fd_pr__nfet_01v8[id]
+ @m.xmsink_n.msky130_fd_pr__nfet_01v8[id]
+ @m.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xlna.xdut.xesd.xmclamp1.msky130_fd_pr__nfet_01v8[id]
+ @m.xlna.xdut.xesd.xmclamp2.msky130_fd_pr__nfet_01v8[id]
+ @m.xlna.xdut.xesd.xmclamp3.msky130_fd_pr__nfet_01v8[id]
+ @m.xlna.xdut.xesd.xmtrig_p.msky130_fd_pr__pfet_01v8[id]

* Outside the bursts nothing moves faster than the vdd bond's ringing (tens
* of ns), so steps of up to 20 ns are enough, and the wake-up is read to 20 ns.
tran 1n 71u 0 20n

* off current over the last 10 us of the off time, 50 us after en falls,
* each bench source once
meas tran supply_a avg i(v.xlna.vsupply) from=51u to=61u
meas tran gain_pin_a avg i(vlevel) from=51u to=61u
meas tran en_pin_a avg i(ven) from=51u to=61u
let off_current_ua = 1e6 * (abs(supply_a) + abs(gain_pin_a) + abs(en_pin_a))
let off_supply_na = -1e9 * supply_a
let off_gain_pin_na = -1e9 * gain_pin_a
let off_en_pin_na = -1e9 * en_pin_a
print off_current_ua off_supply_na off_gain_pin_na off_en_pin_na

* leakers among them: the rail clamp, its trigger's pfet and the mirror's pfets
let clamp = @m.xlna.xdut.xesd.xmclamp1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xlna.xdut.xesd.xmclamp2.msky130_fd_pr__nfet_01v8[id]
+ + @m.xlna.xdut.xesd.xmclamp3.msky130_fd_pr__nfet_01v8[id]
let mirror_pfets = @m.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xmp2.msky130_fd_pr__pfet_01v8[id]
meas tran clamp_a avg clamp from=51u to=61u
meas tran trigger_pfet_a avg @m.xlna.xdut.xesd.xmtrig_p.msky130_fd_pr__pfet_01v8[id] from=51u to=61u
meas tran mirror_pfets_a avg mirror_pfets from=51u to=61u
let off_clamp_na = 1e9 * abs(clamp_a)
let off_trigger_pfet_na = 1e9 * abs(trigger_pfet_a)
let off_mirror_pfets_na = 1e9 * abs(mirror_pfets_a)
print off_clamp_na off_trigger_pfet_na off_mirror_pfets_na

* settled values, the operating point with en high
let t_on = 61e-6
let m1 = i(l.xlna.xdut.xinput.xls.l1)
let vcas = v(xlna.xdut.xcore.vcas)
let x = v(xlna.xdut.xcore.x)
let tank = v(xlna.xdut.xload.vdd_tank)
let sink_p = 14 * @m.xmsink_p.msky130_fd_pr__nfet_01v8[id]
let sink_n = 14 * @m.xmsink_n.msky130_fd_pr__nfet_01v8[id]
meas tran m1_0 find m1 at=0
meas tran vcas_0 find vcas at=0
meas tran x_0 find x at=0
meas tran tank_0 find tank at=0
meas tran sink_p_0 find sink_p at=0
meas tran sink_n_0 find sink_n at=0
meas tran ibias_on_v find v(xlna.ibias) at=0
meas tran vdd_on_v find v(xlna.vdd) at=0
let ibias_headroom_v = vdd_on_v - ibias_on_v
let m1_on_ma = 1e3 * m1_0
let sink_on_ma = 1e3 * (sink_p_0 + sink_n_0)
print ibias_on_v ibias_headroom_v m1_on_ma sink_on_ma

* Wake-up windows, each the move that costs 0.1 dB of differential high
* gain, so the five together cost at most 0.5 dB. They come from
* benches/diff_powerdown_windows.sp at tt on the extracted core at its
* calibrated code (make wake-windows). M1's and the sinks' current are in
* percent, the others in mV. x moved alone takes the cascodes' current away
* from M1's, which the wake-up never does, so its window is the tightest.
* tank_up stops at the search's 400 mV limit, so it is a bound, not a
* 0.1 dB move.
let m1_down = 2.23
let m1_up = 2.31
let vcas_down = 280
let vcas_up = 210
let x_down = 7.42
let x_up = 6.33
let tank_down = 232
let tank_up = 400
let sink_down = 14.5
let sink_up = 24.9

* each quantity's distance from its settled value in units of its window,
* above 1 when outside (the larger of a and b is (a + b + abs(a - b)) / 2),
* and of the two sinks the one further out
let d_m1 = 100 * (m1 - m1_0) / m1_0
let d_sink_p = 100 * (sink_p - sink_p_0) / sink_p_0
let d_sink_n = 100 * (sink_n - sink_n_0) / sink_n_0
let d_vcas = 1e3 * (vcas - vcas_0)
let d_x = 1e3 * (x - x_0)
let d_tank = 1e3 * (tank - tank_0)
let e_m1 = (d_m1 / m1_up - d_m1 / m1_down + abs(d_m1 / m1_up + d_m1 / m1_down)) / 2
let e_sink_p = (d_sink_p / sink_up - d_sink_p / sink_down + abs(d_sink_p / sink_up + d_sink_p / sink_down)) / 2
let e_sink_n = (d_sink_n / sink_up - d_sink_n / sink_down + abs(d_sink_n / sink_up + d_sink_n / sink_down)) / 2
let e_sink = (e_sink_p + e_sink_n + abs(e_sink_p - e_sink_n)) / 2
let e_vcas = (d_vcas / vcas_up - d_vcas / vcas_down + abs(d_vcas / vcas_up + d_vcas / vcas_down)) / 2
let e_x = (d_x / x_up - d_x / x_down + abs(d_x / x_up + d_x / x_down)) / 2
let e_tank = (d_tank / tank_up - d_tank / tank_down + abs(d_tank / tank_up + d_tank / tank_down)) / 2
let e_all = (e_m1 + e_vcas + abs(e_m1 - e_vcas)) / 2
let e_all = (e_all + e_x + abs(e_all - e_x)) / 2
let e_all = (e_all + e_tank + abs(e_all - e_tank)) / 2
let e_all = (e_all + e_sink + abs(e_all - e_sink)) / 2

* The bursts move M1's current and the rest at 2.44 GHz, so each is left out,
* from its pacer's start to 10 ns after it ends.
let f0 = 2.44e9
let early_start = t_on + 5e-6 - 8 / f0
let early_end = t_on + 5e-6 + 37 / f0
let late_start = 71e-6 - 20e-9 - 8 / f0
let quiet = (time gt t_on) * (1 - (time gt early_start) * (time lt early_end + 10e-9))
let quiet = quiet * (time lt late_start)
let since = (time - t_on) * quiet + 0

* last time outside, each quantity and all together, to the 20 ns step
let last_m1_us = 1e6 * vecmax((e_m1 gt 1) * since)
let last_vcas_us = 1e6 * vecmax((e_vcas gt 1) * since)
let last_x_us = 1e6 * vecmax((e_x gt 1) * since)
let last_tank_us = 1e6 * vecmax((e_tank gt 1) * since)
let last_sink_us = 1e6 * vecmax((e_sink gt 1) * since)
print last_m1_us last_vcas_us last_x_us last_tank_us last_sink_us
meas tran e_before_end max e_all from=68u to=$&late_start
if e_before_end < 1
  let wake_us = 1e6 * vecmax((e_all gt 1) * since)
  print wake_us
else
  echo "powerdown: still outside a window 2 us before the end, so no wake_us"
end

* the start-up's excursions up to the first burst
meas tran wake_ibias_peak_v max v(xlna.ibias) from=61u to=$&early_start
meas tran wake_gate_peak_v max v(xlna.xdut.gate) from=61u to=$&early_start
meas tran wake_m1_peak_a max m1 from=61u to=$&early_start
meas tran wake_tank_low_v min tank from=61u to=$&early_start
let wake_m1_peak_ma = 1e3 * wake_m1_peak_a
print wake_ibias_peak_v wake_gate_peak_v wake_m1_peak_ma wake_tank_low_v

* each burst's tone at the output over its last 24 periods, and how far the
* gain 5 us after en rises lies from the gain at the end. The absolute gain is read at
* the pacer's 13 ps, which reads it about 0.1 dB off, but the two bursts run
* at the same steps and their difference keeps little of it.
let window = 24 / f0
let early_from = early_end - window
let late_to = late_start + 8 / f0 + 37 / f0
let late_from = late_to - window
let phase = 2 * pi * f0 * time
let out_cos = (v(out_p) - v(out_n)) * cos(phase)
let out_sin = (v(out_p) - v(out_n)) * sin(phase)
meas tran early_cos integ out_cos from=$&early_from to=$&early_end
meas tran early_sin integ out_sin from=$&early_from to=$&early_end
meas tran late_cos integ out_cos from=$&late_from to=$&late_to
meas tran late_sin integ out_sin from=$&late_from to=$&late_to
let early_db = db(sqrt(early_cos^2 + early_sin^2))
let late_db = db(sqrt(late_cos^2 + late_sin^2))
let gain_error_at_5us_db = abs(early_db - late_db)
let gain_end_db = late_db + db(2 / window / 3.1623e-3)
print gain_error_at_5us_db gain_end_db
let trim_code = const.best_code
print trim_code
.endc
.end
