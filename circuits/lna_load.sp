* lna_load: tank coil, MIM tuning capacitor and the tank's own supply node
.include "coil.sp"
.include "lna_trim.sp"

* Ld and C_tune both return to vdd_tank, which is fed from vdd through 20 ohm
* and decoupled to vss on chip, exactly as the dump node of group C is. The
* signal current of either mode then closes on chip through such a node and
* Ls, and the two feeds leak alike to vdd, so the match holds with the mode
* and the drain current stays off the ground bonds.
.subckt lna_load tank trim0 trim1 trim2 en vdd vss

* Ld for about 120 ohm loaded at 2.44 GHz, which sets the gain near 19 dB
XLd tank vdd_tank coil l=1.0n

* C_tune, 2.76 pF with top plates on the tank, so that tt peaks at 2.44 GHz
* near code 3 with the extracted drains and the follower gate, ss_hot near
* code 1 and ff_cold near code 6
XCtune1 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
XCtune2 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
XCtune3 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

* trim bank, returning to vdd_tank so its current closes locally
Xtrim tank vdd_tank trim0 trim1 trim2 en vdd vss lna_trim

* tank supply feed, 20 ohm of 48 ohm/sq poly, 70 mV at 3.5 mA, the same as the dump feed
XRfeed vdd vdd_tank sky130_fd_pr__res_generic_po w=24 l=10

* tank supply decap, 40 pF in 22 units, 1.6 ohm at 2.44 GHz against the
* feed's 20 ohm
XCfeed1 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed2 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed3 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed4 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed5 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed6 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed7 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed8 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed9 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed10 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed11 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed12 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed13 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed14 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed15 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed16 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed17 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed18 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed19 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed20 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed21 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed22 vdd_tank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_load
