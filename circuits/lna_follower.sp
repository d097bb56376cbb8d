* lna_follower: source follower into the passive mixer

.subckt lna_follower tank out vbias_f vdd vss

* follower, 60 x 5 um, wide so that Vgs sits low and body effect costs less
XMf vdd tank fs vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=43.5 as=44.95 pd=17.4 ps=27.98

* sink, 25 times the bias diode at L 0.5 and about 0.3 V overdrive, near 3 mA.
* The fingers stay 5 um wide, because short fingers lose their current at the
* slow corner.
XMs fs sink_gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20
+ ad=14.5 as=15.95 pd=5.8 ps=16.38

* sink gate filter, so the bias line adds no noise at 2.44 GHz
XRs vbias_f sink_gate vss sky130_fd_pr__res_high_po w=0.69 l=20
XCs sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C_out, 16 pF in nine units, bottom plates on the follower source
XCo1 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo2 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo3 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo4 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo5 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo6 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo7 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo8 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCo9 out fs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_follower
