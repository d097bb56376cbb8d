* lna_trim: three binary-weighted switched-MIM bits on the tank

* Each bit is a pair of MIM units in series with an nfet between them, so the
* switch sits near vss when it is on and its gate sees the whole supply. The
* switch nodes are held at DC through res_high_po, at vss when the bit is on
* and at mid, 0.6 of vdd, when it is off. A large swing then neither turns an
* off switch on nor forward-biases its junctions, and at the input's 1 dB
* compression point an off switch's gate oxide stays under 1.98 V, where with
* its nodes at vdd it saw 2.43 V at ff_cold. The bit's pin drives the switch
* gate through 45 kohm.

* bit 0, one 14 um unit (0.40 pF) each side. Its step near 0.19 pF at tt makes
* seven steps about 30 % of the tank's 4.3 pF, against the 24 % that the
* MIM's spread and the tt offset need, so ff_cold still finds a code below 7.
.subckt lna_trim_bit0 tank vdd_tank trim mid vdd vss
XCa1 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb1 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* switch, 140 um for a Q of 30 at ss_hot, its worst corner for on-resistance,
* with the wiring and plate estimate in series. Bits 1 and 2 repeat it,
* because the kit's body network loses Q on devices of many more fingers.
XMsw1 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7

* wiring and plate resistance of the bit's path, an estimate
Rwire node_a switch_a 0.5

* gate 45 kohm, so the gate floats at RF; nodes 59 kohm each, so the six
* load the tank by less than 0.1 dB with every bit off
XRg trim gate vss sky130_fd_pr__res_high_po w=0.35 l=45
XRa bias node_a vss sky130_fd_pr__res_high_po w=0.35 l=60
XRb bias node_b vss sky130_fd_pr__res_high_po w=0.35 l=60

* node level, the pin inverted between vss and mid. The pfet is long, because
* in power-down with its pin high it holds the divider's vdd off the node.
XMip bias trim mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin bias trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_trim_bit0

* bit 1, twice bit 0 in units and in switch width
.subckt lna_trim_bit1 tank vdd_tank trim mid vdd vss
XCa1 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCa2 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb1 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb2 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XMsw1 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7
XMsw2 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7
Rwire node_a switch_a 0.25

XRg trim gate vss sky130_fd_pr__res_high_po w=0.35 l=45
XRa bias node_a vss sky130_fd_pr__res_high_po w=0.35 l=60
XRb bias node_b vss sky130_fd_pr__res_high_po w=0.35 l=60

XMip bias trim mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin bias trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_trim_bit1

* bit 2, four times bit 0
.subckt lna_trim_bit2 tank vdd_tank trim mid vdd vss
XCa1 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCa2 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCa3 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCa4 tank node_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb1 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb2 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb3 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb4 node_b vdd_tank sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XMsw1 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7
XMsw2 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7
XMsw3 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7
XMsw4 switch_a gate node_b vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28
+ ad=20.3 as=21.75 pd=8.12 ps=18.7
Rwire node_a switch_a 0.125

XRg trim gate vss sky130_fd_pr__res_high_po w=0.35 l=45
XRa bias node_a vss sky130_fd_pr__res_high_po w=0.35 l=60
XRb bias node_b vss sky130_fd_pr__res_high_po w=0.35 l=60

XMip bias trim mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin bias trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_trim_bit2

.subckt lna_trim tank vdd_tank trim0 trim1 trim2 en vdd vss
Xbit0 tank vdd_tank trim0 mid vdd vss lna_trim_bit0
Xbit1 tank vdd_tank trim1 mid vdd vss lna_trim_bit1
Xbit2 tank vdd_tank trim2 mid vdd vss lna_trim_bit2

* off level, 0.6 of vdd from 450 kohm, 4 uA while en is high. With en low
* the divider opens and mid rises to vdd, so power-down draws nothing here.
XRtop vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=197
XRbottom mid divider vss sky130_fd_pr__res_high_po w=0.35 l=296
XMdivider divider en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid decap, so the nodes' RF through their resistors leaves mid still
XCmid mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends lna_trim
