* diff_compression: input 1 dB compression point of a 2.44 GHz tone in high gain, from a staircase of levels
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* levels in dBm available from 50 ohm; the first is the small-signal reference
.param p0=-36 p1=-24 p2=-22 p3=-20 p4=-18 p5=-16 p6=-14 p7=-12 p8=-11
.param period={1 / 2.44g}

* The tone climbs one level at each step. Each step adds an in-phase sine
* that starts on a whole period, so the EMF stays a single tone with a peak
* of sqrt(0.4) * 10^(p/20) V. The first source also carries the ac
* magnitude, so that a one-point ac run sees the input.
* The top level is -11 dBm, because the pad diodes stop the transient at -10
* (signoff/pending, esd_large_tone).
Vs src a dc 0 ac 1 sin(0 {sqrt(0.4) * pwr(10, p0 / 20)} 2.44g)
Vstep1 a b sin(0 {sqrt(0.4) * (pwr(10, p1 / 20) - pwr(10, p0 / 20))} 2.44g {30 * period})
Vstep2 b c sin(0 {sqrt(0.4) * (pwr(10, p2 / 20) - pwr(10, p1 / 20))} 2.44g {50 * period})
Vstep3 c d sin(0 {sqrt(0.4) * (pwr(10, p3 / 20) - pwr(10, p2 / 20))} 2.44g {70 * period})
Vstep4 d e sin(0 {sqrt(0.4) * (pwr(10, p4 / 20) - pwr(10, p3 / 20))} 2.44g {90 * period})
Vstep5 e f sin(0 {sqrt(0.4) * (pwr(10, p5 / 20) - pwr(10, p4 / 20))} 2.44g {110 * period})
Vstep6 f g sin(0 {sqrt(0.4) * (pwr(10, p6 / 20) - pwr(10, p5 / 20))} 2.44g {130 * period})
Vstep7 g h sin(0 {sqrt(0.4) * (pwr(10, p7 / 20) - pwr(10, p6 / 20))} 2.44g {150 * period})
Vstep8 h 0 sin(0 {sqrt(0.4) * (pwr(10, p8 / 20) - pwr(10, p7 / 20))} 2.44g {170 * period})
Rs src in 50

Vhigh high 0 {vdd}
Xlna in out_p out_n high lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* follower drain current from one finger copied outside the LNA, its nodes
* following one drawn finger's, as the tran bench probes the sinks
Eprobe_vdd probe_vdd 0 xlna.vdd 0 1
Eprobe_vss probe_vss 0 xlna.vss_out 0 1
Eprobe_gate_p probe_gate_p 0 xlna.xdut.gate_p 0 1
Eprobe_gate_n probe_gate_n 0 xlna.xdut.gate_n 0 1
Eprobe_fs_p probe_fs_p 0 xlna.xdut.xfollower_p.fs 0 1
Eprobe_fs_n probe_fs_n 0 xlna.xdut.xfollower_n.fs 0 1
XMprobe_p probe_vdd probe_gate_p probe_fs_p probe_vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=0.825 as=0.825 pd=5.33 ps=5.33
XMprobe_n probe_vdd probe_gate_n probe_fs_n probe_vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=0.825 as=0.825 pd=5.33 ps=5.33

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
save v(out_p) v(out_n) v(xlna.xdut.sec_p) v(xlna.xdut.sec_n)
+ @m.xmprobe_p.msky130_fd_pr__nfet_01v8[id] @m.xmprobe_n.msky130_fd_pr__nfet_01v8[id]
tran 8.19672p 77.87n 0 8.19672p

* fifty samples a period, so a window of whole periods is a plain DFT
linearize v(out_p) v(out_n) v(xlna.xdut.sec_p) v(xlna.xdut.sec_n)
+ @m.xmprobe_p.msky130_fd_pr__nfet_01v8[id] @m.xmprobe_n.msky130_fd_pr__nfet_01v8[id]
let out = v(out_p) - v(out_n)
let secondary = v(xlna.xdut.sec_p) - v(xlna.xdut.sec_n)
let angle = 2 * pi * 2.44g * time
let out_cosine = out * cos(angle)
let out_sine = out * sin(angle)
let secondary_cosine = secondary * cos(angle)
let secondary_sine = secondary * sin(angle)
let follower_p = 60 * @m.xmprobe_p.msky130_fd_pr__nfet_01v8[id]
let follower_n = 60 * @m.xmprobe_n.msky130_fd_pr__nfet_01v8[id]

* Each level is read over the last 8 of its periods, after 12 for the tank
* and the followers to settle (22 for the first, which starts from rest).
compose below values 36 24 22 20 18 16 14 12 11
let levels = -below
compose ends values 30 50 70 90 110 130 150 170 190
let gains = vector(9)
let secondary_gains = vector(9)
let least = vector(9)
let k = 0
while k < 9
  let last = 50 * ends[k] - 1
  let first = last - 399
  let half_emf = sqrt(0.1) * 10^(levels[k] / 20)
  let c = mean(out_cosine[first, last])
  let s = mean(out_sine[first, last])
  let gains[k] = 20 * log10(2 * sqrt(c^2 + s^2) / half_emf)
  let c = mean(secondary_cosine[first, last])
  let s = mean(secondary_sine[first, last])
  let secondary_gains[k] = 20 * log10(2 * sqrt(c^2 + s^2) / half_emf)
  let least_p = vecmin(follower_p[first, last])
  let least_n = vecmin(follower_n[first, last])
  let least[k] = (least_p + least_n - abs(least_p - least_n)) / 2
  let k = k + 1
end

* first level past 1 dB, interpolated from the level below it
let compression = gains[0] - gains
let secondary_compression = secondary_gains[0] - secondary_gains
let found = 0
let k = 1
while k < 9
  if found = 0
    if compression[k] >= 1
      let found = 1
      if k > 1
        let share = (1 - compression[k - 1]) / (compression[k] - compression[k - 1])
        let p1db_dbm = levels[k - 1] + share * (levels[k] - levels[k - 1])
        let sec_compression_db = secondary_compression[k - 1] + share * (secondary_compression[k] - secondary_compression[k - 1])
        let follower_least_ma = 1e3 * (least[k - 1] + share * (least[k] - least[k - 1]))
        let found = 2
      end
    end
  end
  let k = k + 1
end

let gain_small_db = gains[0]
let follower_least_small_ma = 1e3 * least[0]
let compression_top_db = compression[8]
let trim_code = const.best_code
print gain_small_db follower_least_small_ma compression_top_db trim_code
if found = 2
  print p1db_dbm sec_compression_db follower_least_ma
else
  echo "diff_compression: the levels do not bracket 1 dB of compression"
end
.endc
.end
