* lna_esd: protection at the pads, diodes at rf_in, the ground pins' diodes and the rail clamp

.subckt lna_esd rf_in vdd vss vss_out

* rf_in pad, an estimate: 60 x 60 um of metal5 alone over field oxide, at the
* kit's 6.3 aF/um2 and 39 aF/um of edge (its Magic extraction rules), is 32 fF,
* and its short feed to the diodes brings it near 35 fF
Cpad rf_in vss 35f

* pad diodes
* Each is five stripes of 0.5 x 15 um, 155 um of edge, so a 2 kV HBM peak of
* 1.33 A runs at 8.6 mA/um. Narrow stripes keep the junction area, and so the
* capacitance at rf_in, small for that edge.
* The kit's diode models are bare exponentials with no series resistance: at
* 1.3 A they read 1.00 V (pw2nd) and 1.07 V (pd2nw) here. The real diode drops
* more, about 1.1 ohm by the kit's own ESD diode models, and the goals on
* the esd testbench leave room for it.
* rs_int=0, as the kit's own ESD diode models set it, because the default
* 1e-11 ohm makes a node of 1e11 S that stalls a transient at a gain toggle.
XDvss vss rf_in sky130_fd_pr__diode_pw2nd_05v5 area=37.5 perim=155 rs_int=0
XDvdd rf_in vdd sky130_fd_pr__diode_pd2nw_05v5 area=37.5 perim=155 rs_int=0

* ground pins, back to back
* The substrate is vss's, so one way is n+ in the p-well and the other is p+ in
* an n-well tied to vss. Twice the pad diodes' edge, so a zap between the two
* ground pins runs at half their current density; their capacitance costs nothing.
XDout_low vss vss_out sky130_fd_pr__diode_pw2nd_05v5 area=75 perim=310 rs_int=0
XDout_high vss_out vss sky130_fd_pr__diode_pd2nw_05v5 area=75 perim=310 rs_int=0

* rail clamp trigger, 270 kohm and 3.7 pF, near 1 us
* An HBM edge (10 ns) leaves trig near vss long enough to carry the whole
* discharge (about 150 ns), while a 10 us power-up lags trig by only 0.2 V.
XRtrig vdd trig vss sky130_fd_pr__res_high_po w=0.35 l=275
XCtrig1 trig vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtrig2 trig vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* inverter, sized to charge the clamp's 3 pF of gate in about 1 ns
* The pfet is at L 0.25 because at 0.15 it leaks 44 nA/um at ff and 85 C
* (under 1 pA/um at 0.25), which would leave the clamp's gate ajar.
XMtrig_p drive trig vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12
+ ad=8.7 as=10.15 pd=3.48 ps=14.06
XMtrig_n drive trig vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74

* clamp, 150 fingers of 10 um
* At its gate's full drive it carries about 1 mA/um with 3 V across it, so
* 1.33 A leaves the rails near 3 V. Off at ff and 85 C it leaks near 3 pA/um.
XMclamp vdd drive vss vss sky130_fd_pr__nfet_01v8 w=1500 l=0.15 nf=150
+ ad=217.5 as=220.4 pd=43.5 ps=64.08
.ends lna_esd
