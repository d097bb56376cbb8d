* lna_decap: vdd decap, damped against the bond wire

.subckt lna_decap vdd vss_out

* vdd decap, 60 pF in 33 units, damped so the bond wire resonance has a Q under 2
XCd1 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd2 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd5 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd6 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd7 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd8 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd9 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd10 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd11 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd12 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd13 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd14 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd15 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd16 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd17 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd18 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd19 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd20 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd21 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd22 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd23 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd24 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd25 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd26 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd27 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd28 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd29 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd30 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd31 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd32 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCd33 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 2 ohm of 48 ohm/sq poly with the bonds (0.6 ohm) gives Q 1.8 against 1 nH + 0.3 nH
XRd damp vss_out sky130_fd_pr__res_generic_po w=24 l=1
.ends lna_decap
