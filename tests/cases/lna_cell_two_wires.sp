* lna cell for the model's block tests, the tank wire twice
.subckt lna rf_in rf_out gain ibias vdd vss vss_out
Cw_tank tank vss 40f
Cw_tank tank vss 25f
.ends lna
