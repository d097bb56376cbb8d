* ac: gain in each mode and the gain step at 2.44 GHz
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* One copy is read in both modes, so the step is one die's step.
Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1

* trim code, the largest high gain of a 2.44 GHz tone
let level_high = @vlevel[dc]
setplot const
let best_gain = -1000
let best_code = 0
let best_level0 = 0
let best_level1 = 0
let best_level2 = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level0 = $b0 * const.level_high
      let level1 = $b1 * const.level_high
      let level2 = $b2 * const.level_high
      alter v.xlna.vtrim0 dc=$&level0
      alter v.xlna.vtrim1 dc=$&level1
      alter v.xlna.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(out))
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

* package, and the band edges in high gain
ac lin 3 2.40g 2.48g
meas ac out_hg_db find vdb(out) at=2.44g
meas ac out_2400_db find vdb(out) at=2.40g
meas ac out_2480_db find vdb(out) at=2.48g

* tank centre at the chosen code, between the 3 dB points
ac lin 401 1.44g 3.44g
meas ac peak_db max vdb(out)
let edge = peak_db - 3
meas ac lower_hz when vdb(out)=edge rise=1
meas ac upper_hz when vdb(out)=edge fall=1

alter vlevel dc=0
ac lin 3 2.43g 2.45g
meas ac out_lg_db find vdb(out) at=2.44g

* the same copy on an ideal supply, its vdd bond set to zero; the ground
* bonds stay, because the input stage's downbond is part of the input loop
alter l.xlna.lbond inductance=0
alter r.xlna.rbond resistance=0
ac lin 3 2.43g 2.45g
meas ac out_li_db find vdb(out) at=2.44g
alter vlevel dc=$&level_high
ac lin 3 2.43g 2.45g
meas ac out_hi_db find vdb(out) at=2.44g

* and with the ground bonds set to zero too, for the share they take
alter l.xlna.lgnd inductance=0
alter r.xlna.rgnd resistance=0
alter l.xlna.lgnd_out inductance=0
alter r.xlna.rgnd_out resistance=0
ac lin 3 2.43g 2.45g
meas ac out_hn_db find vdb(out) at=2.44g
alter vlevel dc=0
ac lin 3 2.43g 2.45g
meas ac out_ln_db find vdb(out) at=2.44g

* gain is the load voltage over half the source EMF of 1 V
* Each measure stays in its own plot, ac1 to ac7 in the order run after the
* calibration's plots are destroyed.
let gain_hg_db = ac1.out_hg_db + 6.020599913
let gain_lg_db = ac3.out_lg_db + 6.020599913
let step_db = gain_hg_db - gain_lg_db
let step_ideal_supply_db = ac5.out_hi_db - ac4.out_li_db
let step_supply_error_db = abs(step_db - step_ideal_supply_db)
let step_no_bonds_db = ac6.out_hn_db - ac7.out_ln_db
let gain_2400_db = ac1.out_2400_db + 6.020599913
let gain_2480_db = ac1.out_2480_db + 6.020599913
let tilt_db = max(gain_hg_db, max(gain_2400_db, gain_2480_db)) - min(gain_hg_db, min(gain_2400_db, gain_2480_db))
let centre_ghz = sqrt(ac2.lower_hz * ac2.upper_hz) / 1e9
let trim_code = const.best_code
print gain_hg_db gain_lg_db step_db step_ideal_supply_db step_supply_error_db step_no_bonds_db gain_2400_db gain_2480_db tilt_db centre_ghz trim_code
.endc
.end
