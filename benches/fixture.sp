* fixture: package, bench supply, reference current and gain drive around one lna

* vdd arrives through 1 nH and 0.5 ohm of bond wire, and each ground pin
* leaves through its own 0.3 nH and 0.1 ohm downbond. The reference current
* is drawn from the same source, so its current is the whole power.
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
Xdut rf_in rf_out gain ibias vdd vss vss_out lna
.ends lna_bench
