* lna_core: bias, transconductor and steering, the part that is drawn
.include "lna_bias.sp"
.include "lna_gm.sp"
.include "lna_steer.sp"

.subckt lna_core gate source tank gain en ibias vbias_f vdd vss
Xbias ibias gate vcas vbias_f en vdd vss lna_bias
Xgm gate source x tank vcas vss lna_gm
Xsteer x tank gain en vcas vdd vss lna_steer
.ends lna_core
