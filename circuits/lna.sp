* lna: mudlark-gain top level
.include "coil.sp"
.include "lna_core.sp"
.include "lna_load.sp"
.include "lna_follower.sp"

* vss is the ground of the input stage, the bias and the core, and Ls returns
* there. vss_out takes the follower's sink and the vdd decap, so the output
* current never crosses the input stage's downbond.
* Lg, Ls, the follower's sink width and the tank's C_tune unit are parameters, so the
* halves of the differential version re-centre them. The defaults are the single-ended design.
.subckt lna rf_in rf_out gain ibias vdd vss vss_out lg=5.99n ls=0.526n sink_w=100 tune=25

* C_in, 10.8 pF in six units, in series with the input resonance
XCin1 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin2 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin3 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin4 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin5 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin6 pad_gate rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Lg and Ls by default as sizing/size_input.tcl chose; the input downbond adds 0.3 nH to Lg's loop
XLg pad_gate gate_pad coil l={lg}
XLs source vss coil l={ls}

* M1's gate resistance, as drawn: 70 poly fingers of 5 x 0.15 um at 48.2 ohm/sq,
* each contacted at both ends through one 152 ohm licon, give
* (152 / 2 + 48.2 * 5 / 0.15 / 12) / 70 = 3.0 ohm. The metal1 and metal2 straps
* over both rows of heads (33.4 um by 1.04 um, tied by metal3) are fed from one
* end, so they add about a third of their 1 ohm. The kit's nfet has no
* gate resistance and the extraction is capacitance only, so it is kept here,
* as 3.3 ohm of the kit's poly, so that it follows the poly corner and temperature.
XRgate gate_pad gate sky130_fd_pr__res_generic_po w=14.6 l=1

Xcore gate source tank gain ibias vbias_f vdd vss lna_core
Xload tank vdd vss lna_load tune={tune}
Xfollower tank rf_out vbias_f vdd vss_out lna_follower sink_w={sink_w}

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

* wire loads between the core and the coils, pads and load, estimates
Cw_gate gate_pad vss 30f
Cw_source source vss 20f
Cw_tank tank vss 40f
Cw_out rf_out vss_out 30f
.ends lna
