* lna_load: tank coil, MIM tuning capacitor and the tank's own supply node
.include "coil.sp"

* Ld and C_tune both return to vdd_tank, which is fed from vdd through 5 ohm
* and decoupled to vss on chip. The signal current that the tank takes then
* closes on chip through the decap and Ls, as the current that group C
* dumps does through its own node, so both modes close the same way and
* neither crosses the ground bonds.
.subckt lna_load tank vdd vss

* Ld for about 120 ohm loaded at 2.44 GHz, which sets the gain near 20 dB
XLd tank vdd_tank coil l=1.0n

* C_tune, top plates on the tank, resonates Ld with the drains and the follower gate
XCtune1 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCtune2 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCtune3 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* tank supply feed, 5 ohm of 48 ohm/sq poly, 18 mV at 3.5 mA
XRfeed vdd vdd_tank sky130_fd_pr__res_generic_po w=24 l=10

* tank supply decap, 40 pF in 22 units, 1.6 ohm at 2.44 GHz against the
* feed's 5 ohm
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
