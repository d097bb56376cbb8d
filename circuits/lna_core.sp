* lna_core: bias, transconductor and steering, the part that is drawn
.include "lna_bias.sp"
.include "lna_gm.sp"
.include "lna_steer.sp"

.subckt lna_core gate source tank gain ibias vbias_f vdd vss
Xbias ibias gate vcas vbias_f vdd vss lna_bias
Xgm gate source x tank vcas vss lna_gm
Xsteer x tank gain vcas vdd vss lna_steer

* wire loads, estimates until the core is drawn
Cw_gate gate vss 30f
Cw_source source vss 20f
Cw_x x vss 30f
Cw_tank tank vdd 40f
.ends lna_core
