* lna_input: C_in, Lg, the gate resistor and Ls, shared by both top levels
.include "coil.sp"

* Lg and Ls are parameters so that a top level with other pads can re-centre them.
* The defaults are the single-ended design.
.subckt lna_input rf_in gate source vss lg=6.19n ls=0.526n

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

* wire loads to the core, estimates
Cw_gate gate_pad vss 30f
Cw_source source vss 20f
.ends lna_input
