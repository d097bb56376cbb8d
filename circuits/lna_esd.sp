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
* The kit's diode models have no ohmic part. The esd testbenches add the
* 1.11 ohm of the kit's own ESD diodes in series with each of these. The
* wide clamp keeps M1's gate under 6 V with that drop, so we keep these small
* rather than add capacitance at rf_in.
* rs_int=0, as the kit's own ESD diode models set it, because the default
* 1e-11 ohm makes a node of 1e11 S that stalls a transient at a gain toggle.
XDvss vss rf_in sky130_fd_pr__diode_pw2nd_05v5 area=37.5 perim=155 rs_int=0
XDvdd rf_in vdd sky130_fd_pr__diode_pd2nw_05v5 area=37.5 perim=155 rs_int=0

* ground pins, back to back
* The substrate is vss's, so one way is n+ in the p-well and the other is p+ in
* an n-well tied to vss. A zap into rf_in with vss_out as the return crosses one
* of them at the full 1.33 A, 4.3 mA/um of their 310 um edge. The pd2nw is the
* weaker way, and at 1.33 A it drops 1.05 V before its series resistance.
* Their capacitance costs nothing.
XDout_low vss vss_out sky130_fd_pr__diode_pw2nd_05v5 area=75 perim=310 rs_int=0
XDout_high vss_out vss sky130_fd_pr__diode_pd2nw_05v5 area=75 perim=310 rs_int=0

* rail clamp trigger, 270 kohm and 3.7 pF, near 1 us
* An HBM edge (10 ns) leaves trig near vss long enough to carry the whole
* discharge (about 150 ns), while a 10 us power-up lags trig by only 0.2 V.
XRtrig vdd trig vss sky130_fd_pr__res_high_po w=0.35 l=275
XCtrig1 trig vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtrig2 trig vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* inverter, sized to charge the clamp's 6 pF of gate in about 1 ns
* The pfet is at L 0.25 because at 0.15 it leaks 44 nA/um at ff and 85 C
* (under 1 pA/um at 0.25), which would leave the clamp's gate ajar.
XMtrig_p drive trig vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=24
+ ad=17.4 as=18.85 pd=6.96 ps=17.54
XMtrig_n drive trig vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74

* clamp, 3000 um in three devices of 100 fingers of 10 um
* At full drive it carries 1.33 A with 1.5 to 1.8 V across it, which keeps
* M1's gate oxide near 4 V when the pad diode's 2.5 V is added. Off at ff and
* 85 C it leaks near 3 pA/um. Each device stays inside the model's bins.
XMclamp1 vdd drive vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=100
+ ad=145 as=147.9 pd=29 ps=49.58
XMclamp2 vdd drive vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=100
+ ad=145 as=147.9 pd=29 ps=49.58
XMclamp3 vdd drive vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=100
+ ad=145 as=147.9 pd=29 ps=49.58
.ends lna_esd
