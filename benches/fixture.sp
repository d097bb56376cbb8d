* fixture: package, bench supply, reference current, gain and enable drives around one lna

* vdd arrives through 1 nH and 0.5 ohm of bond wire, and each ground pin
* leaves through its own 0.3 nH and 0.1 ohm downbond. The reference current
* and the enable drive are drawn from the same source, so its current is the
* whole power. en is held high, so the LNA is on. The trim pins are driven
* through 1 kohm from code0 to code2, which hold code 3 until a testbench
* calibrates (alter v.xlna.vtrim0 dc=...).
.param lbond_vdd=1n rbond_vdd=0.5 lbond_gnd=0.3n rbond_gnd=0.1
.subckt lna_bench rf_in rf_out level
Vsupply supply 0 {vdd}
Lbond supply bond {lbond_vdd}
Rbond bond vdd {rbond_vdd}
Lgnd vss gnd_in {lbond_gnd}
Rgnd gnd_in 0 {rbond_gnd}
Lgnd_out vss_out gnd_out {lbond_gnd}
Rgnd_out gnd_out 0 {rbond_gnd}
Iref supply ibias 100u
Rgain level gain 1k
Ren supply en 1k
Vtrim0 code0 0 {vdd}
Vtrim1 code1 0 {vdd}
Vtrim2 code2 0 0
Rtrim0 code0 trim0 1k
Rtrim1 code1 trim1 1k
Rtrim2 code2 trim2 1k
Xdut rf_in rf_out gain en trim0 trim1 trim2 ibias vdd vss vss_out lna
.ends lna_bench

* The same package with en and the reference under the testbench's control,
* for the power-down testbenches. enable drives en through 1 kohm, and the
* reference follows it, as the receiver's bias generator would. The reference
* is a current source that cannot pull the pin above vdd - 0.25 V: its current
* falls to zero over the last 50 mV before that.
.subckt lna_bench_switched rf_in rf_out level enable
Vsupply supply 0 {vdd}
Lbond supply bond {lbond_vdd}
Rbond bond vdd {rbond_vdd}
Lgnd vss gnd_in {lbond_gnd}
Rgnd gnd_in 0 {rbond_gnd}
Lgnd_out vss_out gnd_out {lbond_gnd}
Rgnd_out gnd_out 0 {rbond_gnd}
Bref supply ibias i = 100u * max(0, min(1, v(enable) / {vdd}))
+ * max(0, min(1, (v(vdd, ibias) - 0.25) / 0.05))
Rgain level gain 1k
Ren enable en 1k
Vtrim0 code0 0 {vdd}
Vtrim1 code1 0 {vdd}
Vtrim2 code2 0 0
Rtrim0 code0 trim0 1k
Rtrim1 code1 trim1 1k
Rtrim2 code2 trim2 1k
Xdut rf_in rf_out gain en trim0 trim1 trim2 ibias vdd vss vss_out lna
.ends lna_bench_switched
