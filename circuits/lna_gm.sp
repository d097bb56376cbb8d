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
XMA tank vcas x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12
+ ad=8.7 as=10.15 pd=3.48 ps=14.06
.ends lna_gm
