* lna_bias: M1 mirror, cascode rail vcas and follower bias

.subckt lna_bias ibias gate vcas vbias_f en vdd vss

* reference slice of M1, 2 x 5 um for the 35:1 mirror
XMref xr ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16

* replica cascode at the units' current density, so xr sits at node x
XMcr ibias vcasq xc vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 nf=1
+ ad=2.03 as=2.03 pd=7.58 ps=7.58

* reference leg switch, 20 um for about 7 mV at 100 uA
* It sits between the replica and Mref's drain rather than under Mref's
* source, so its drop lands in Mref's Vds and Mref keeps the source that M1 has.
XMsr xc en xr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74

* quiet cascode gate, filtered from vcas against steering edges
XRq vcas vcasq vss sky130_fd_pr__res_high_po w=0.69 l=60
XCq vcasq vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* mirror node decap against Mref's noise
XCref ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* R_B, about 29 kohm, isolates the gate from the mirror
XRB rb gate vss sky130_fd_pr__res_high_po w=0.69 l=60

* R_B's switch, which leaves the ibias pin with no path to M1's gate
* pull-down when off. It carries no DC current, but it sits at the gate's
* 0.83 V with its body at vss, so a plain nfet of 2 um is 107 kohm at
* ss_cold. The low-threshold nfet at 10 um is about 2.6 kohm there and 240 ohm at tt.
XMrs rb en ibias vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16

* copies through a pfet mirror, 300 uA for vcas and 100 uA for the follower
* The pfets run at 1.25 uA/um, a low density, so the vcas copy keeps its
* headroom at 1.62 V when vcas sits high at ss_cold.
XMn1 pn ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16

* copy leg switch, in Mn1's drain for the same reason as XMsr's
XMsn pb en pn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16
XMp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16
+ ad=11.6 as=13.05 pd=4.64 ps=15.22
XMp1 vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48
+ ad=34.8 as=36.25 pd=13.92 ps=24.5
XMp2 vbias_f pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16
+ ad=11.6 as=13.05 pd=4.64 ps=15.22

* vcas: a cascode replica over 1.67 kohm, so node x sits near 0.5 V
* The 300 uA keeps the rail's source impedance near 2 kohm, so vcas
* refills its decap in about 200 ns after a steering edge.
XMvc vcas vcas vx vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=3
+ ad=4.06 as=4.06 pd=1.16 ps=14.74
XRvx vx vss vss sky130_fd_pr__res_high_po w=2.85 l=13.5

* vcas decap, 90 pF in 50 units of 30 um, over 20 times the 4.2 pF that
* one steering edge charges
XCv1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv7 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv8 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv9 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv10 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv11 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv12 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv13 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv14 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv15 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv16 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv17 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv18 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv19 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv20 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv21 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv22 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv23 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv24 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv25 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv26 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv27 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv28 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv29 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv30 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv31 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv32 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv33 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv34 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv35 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv36 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv37 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv38 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv39 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv40 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv41 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv42 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv43 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv44 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv45 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv46 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv47 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv48 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv49 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCv50 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower sink reference, 4 um at L 0.5 for a 25:1 copy
XMfb vbias_f vbias_f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=4.58 ps=4.58

* power-down
* en low opens both mirror legs and R_B, and the devices below hold every
* bias node at its off level, so the ibias pin is left with gates and
* capacitors only. Each pull-down is off while en is high.

* enable inverter, enb high while the LNA is off
XMei_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=1.58 ps=1.58
XMei_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.08 ps=1.08

* weak pull-down, about 7 uA while en is high, so a floating en turns the LNA off
XMen en vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.12 as=0.12 pd=1.0 ps=1.0

* M1's gate to vss, minimum size because its drain loads the RF gate
XMgd gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.0 ps=1.0

* vcas to vss, which turns every cascode and steering driver off
* 2 um empties the 90 pF in about 30 ns.
XMvd vcas enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=2.58 ps=2.58

* vbias_f to vss, so the followers' sinks turn off through their filters
XMfd vbias_f enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.0 ps=1.0

* pb to vdd, which turns the pfet mirror off
XMpu pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.0 ps=1.0
.ends lna_bias
