* lna_gm: input device M1 and cascode group A

* Junctions follow the finger count: 0.29 um stripes, drains inside,
* sources at both ends.
.subckt lna_gm gate source x tank vcas vss

* input device, 70 x 5 um as sizing/size_input.tcl chose, 35 times Mref
XM1 x gate source vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=70
+ ad=50.75 as=52.2 pd=20.3 ps=30.88

* cascode unit A, 12 x 5 um, one of the four that carry M1's current
* L 0.25 raises the unit's output resistance fourfold over L 0.15, which
* would otherwise load the tank harder in high gain and shrink the step
XMA tank ga x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12
+ ad=8.7 as=10.15 pd=3.48 ps=14.06

* A's gate network, a third of each steering group's by unit count
* An always-on copy of the drivers' pull-up and a third of their gate decap
* give A's gate the same ripple from x and the tank as B and C see, so the
* split stays exactly 1:3:3.
XMPA ga vss vcas vcas sky130_fd_pr__pfet_01v8 w=26.72 l=0.15 nf=4 ad=3.87 as=5.81 pd=1.16 ps=15.09
XCga ga vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends lna_gm
