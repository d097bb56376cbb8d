* lna: mudlark-gain top level
.include "coil.sp"
.include "lna_core.sp"
.include "lna_load.sp"
.include "lna_follower.sp"

.subckt lna rf_in rf_out gain ibias vdd vss

* C_in, 10 pF, in series with the input resonance
XCin1 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCin2 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Lg and Ls as sizing/size_input.tcl chose
XLg pad_gate gate coil l=7.45n
XLs source vss coil l=0.444n

Xcore gate source tank gain ibias vbias_f vdd vss lna_core
Xload tank vdd lna_load
Xfollower tank rf_out vbias_f vdd vss lna_follower

* vdd decap, 60 pF, damped so the bond wire resonance has a Q under 2
XCd1 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd2 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd5 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd6 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd7 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd8 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd9 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd10 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd11 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd12 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 2 ohm of 48 ohm/sq poly with the bench's 0.5 ohm gives Q 1.6 against 1 nH
XRd damp vss sky130_fd_pr__res_generic_po w=24 l=1

* wire load, estimate
Cw_out rf_out vss 30f
.ends lna
