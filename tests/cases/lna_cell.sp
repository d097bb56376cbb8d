* lna cell for the model's block tests, one tank wire
.subckt lna rf_in rf_out gain ibias vdd vss vss_out
Xload tank vdd vss lna_load
Cw_tank tank vss 40f
.ends lna
