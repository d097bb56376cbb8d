* diff_ac: differential gain in each mode, the gain step and the balance at the outputs, at 2.44 GHz
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* One copy is read in both modes, so the step is one die's step.
Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out_p out_n level lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

* a second copy whose secondary halves couple to the primary at 0.78 and 0.72
Vs_skew src_skew 0 dc 0 ac 1
Rs_skew src_skew in_skew 50
Xskew in_skew skew_p skew_n level lna_diff_bench
Rl_skew_p skew_p 0 500
Cl_skew_p skew_p 0 300f
Rl_skew_n skew_n 0 500
Cl_skew_n skew_n 0 300f

.control
set num_threads=1
alter @k.xskew.xdut.xload.xbalun.kp[k]=0.78
alter @k.xskew.xdut.xload.xbalun.kn[k]=0.72

* the skewed copy's own trim code, kept aside
let trim_high = @v.xskew.vsupply[dc]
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
      alter v.xskew.vtrim0 dc=$&level0
      alter v.xskew.vtrim1 dc=$&level1
      alter v.xskew.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(skew_p) - v(skew_n))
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
alter v.xskew.vtrim0 dc=$&level0
alter v.xskew.vtrim1 dc=$&level1
alter v.xskew.vtrim2 dc=$&level2
destroy all
let skew_code = best_code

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

* high gain, and the band edges
ac lin 3 2.40g 2.48g
let out_hg = v(out_p) - v(out_n)
meas ac out_hg_db find vdb(out_hg) at=2.44g
meas ac out_2400_db find vdb(out_hg) at=2.40g
meas ac out_2480_db find vdb(out_hg) at=2.48g

* balance as the mixer sees it, out_p over out_n
let ratio = v(out_p) / v(out_n)
let ratio_db = db(ratio)
let ratio_deg = 180 / pi * cph(ratio)
meas ac ratio_db_at find ratio_db at=2.44g
meas ac ratio_deg_at find ratio_deg at=2.44g
let skew_ratio_db = db(v(skew_p) / v(skew_n))
meas ac skew_ratio_db_at find skew_ratio_db at=2.44g

* common-mode share of the outputs, (out_p + out_n) / 2 over the difference
let out_cm = (v(out_p) + v(out_n)) / 2
let cm_db = db(out_cm) - db(out_hg)
meas ac cm_rejection_at find cm_db at=2.44g

* tank centre at the chosen code, between the 3 dB points
ac lin 401 1.44g 3.44g
let out_sweep = db(v(out_p) - v(out_n))
meas ac peak_db max out_sweep
let edge = peak_db - 3
meas ac lower_hz when out_sweep=edge rise=1
meas ac upper_hz when out_sweep=edge fall=1

alter vlevel dc=0
ac lin 3 2.43g 2.45g
let out_lg = v(out_p) - v(out_n)
meas ac out_lg_db find vdb(out_lg) at=2.44g

* gain is the differential load voltage over half the source EMF of 1 V
let gain_hg_db = ac1.out_hg_db + 6.020599913
let gain_lg_db = ac3.out_lg_db + 6.020599913
let step_db = gain_hg_db - gain_lg_db
let out_imbalance_db = ac1.ratio_db_at
let out_imbalance_skew_db = abs(ac1.skew_ratio_db_at)
let out_phase_error_deg = abs(ac1.ratio_deg_at) - 180
let out_common_db = ac1.cm_rejection_at
let centre_ghz = sqrt(ac2.lower_hz * ac2.upper_hz) / 1e9
let bandwidth_ghz = (ac2.upper_hz - ac2.lower_hz) / 1e9
let gain_2400_db = ac1.out_2400_db + 6.020599913
let gain_2480_db = ac1.out_2480_db + 6.020599913
let tilt_db = max(gain_hg_db, max(gain_2400_db, gain_2480_db)) - min(gain_hg_db, min(gain_2400_db, gain_2480_db))
let trim_code = const.best_code
let skew_trim_code = const.skew_code
print gain_hg_db gain_lg_db step_db out_imbalance_db out_imbalance_skew_db out_phase_error_deg out_common_db centre_ghz bandwidth_ghz
print gain_2400_db gain_2480_db tilt_db trim_code skew_trim_code
.endc
.end
