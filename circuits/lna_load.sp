* lna_load: tank coil and MIM tuning capacitor
.include "coil.sp"

* Both elements return to vdd, so the tank's circulating current closes
* locally and does not cross the supply network.
.subckt lna_load tank vdd

* Ld for about 120 ohm loaded at 2.44 GHz, which sets the gain near 20 dB
XLd tank vdd coil l=1.0n

* C_tune, top plate on the tank, resonates Ld with the drains and the follower gate
XCtune tank vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends lna_load
