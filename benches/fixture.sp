* fixture: bench supply, reference current and gain drive around one lna

* vdd arrives through 1 nH and 0.5 ohm of bond wire, and the reference
* current is drawn from the same source, so its current is the whole power.
.subckt lna_bench rf_in rf_out level
Vsupply supply 0 {vdd}
Lbond supply bond 1n
Rbond bond vdd 0.5
Iref supply ibias 100u
Rgain level gain 1k
Xdut rf_in rf_out gain ibias vdd 0 lna
.ends lna_bench

* ideal supply, for the comparison of the gain step
.subckt lna_bench_ideal rf_in rf_out level
Vsupply vdd 0 {vdd}
Iref vdd ibias 100u
Rgain level gain 1k
Xdut rf_in rf_out gain ibias vdd 0 lna
.ends lna_bench_ideal
