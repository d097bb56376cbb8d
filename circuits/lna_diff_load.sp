* lna_diff_load: tank of the differential version, with the balun as its coil
.include "balun.sp"
.include "lna_trim.sp"

.subckt lna_diff_load tank sec_p sec_n trim0 trim1 trim2 en vdd vss

Xbalun tank sec_p sec_n vdd_tank balun

* C_tune, 2.67 pF, so that the centre lies within 25 MHz of 2.44 GHz at every
* corner at its calibrated code (4 at tt, 2 at ss, 7 at ff_cold), with the
* secondary, its 21.6 fF and the follower gates in place
XCtune1 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCtune2 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCtune3 tank vdd_tank sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1

* trim bank, as in lna_load
Xtrim tank vdd_tank trim0 trim1 trim2 en vdd vss lna_trim

* tank supply feed and decap, as in the single-ended tank
XRfeed vdd vdd_tank sky130_fd_pr__res_generic_po w=24 l=10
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
.ends lna_diff_load
