* lna cell for the model's block tests, the tank wire to vdd
.subckt lna rf_in rf_out gain ibias vdd vss vss_out
Cw_tank tank vdd 40f
.ends lna
