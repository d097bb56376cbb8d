* esd_fixture: the unpowered LNA as handled, for the esd testbenches

* Nothing drives vdd, whose bond is met only by a zap into vdd, and each
* ground pin has its own downbond to a pin of the wrapper, so a testbench
* grounds the return pin and leaves the other open. The mixer, the gain
* control and the bias generator are on chip and off: the mixer load stays,
* gain, en and the trim pins sit at vss through 1 kohm each, and ibias floats.
.param lbond_vdd=1n rbond_vdd=0.5 lbond_gnd=0.3n rbond_gnd=0.1
.subckt lna_unpowered rf_in vdd vss_pin vss_out_pin
Lgnd vss gnd_in {lbond_gnd}
Rgnd gnd_in vss_pin {rbond_gnd}
Lgnd_out vss_out gnd_out {lbond_gnd}
Rgnd_out gnd_out vss_out_pin {rbond_gnd}
Rl rf_out vss 500
Cl rf_out vss 300f
Rgain gain vss 1k
Ren en vss 1k
Rtrim0 trim0 vss 1k
Rtrim1 trim1 vss 1k
Rtrim2 trim2 vss 1k
Xdut rf_in rf_out gain en trim0 trim1 trim2 ibias vdd vss vss_out lna
.ends lna_unpowered

* 2 kV HBM source
* A 0 to 2 kV ramp of 10 ns behind an uncharged 100 pF and 1.5 kohm drives
* the same current as the charged 100 pF discharging.
.subckt hbm out polarity=1
Vcharge charge 0 pwl(0 0 10n {2k * polarity})
Chbm charge body 100p
Rhbm body out 1.5k
.ends hbm
