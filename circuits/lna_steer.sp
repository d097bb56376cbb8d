* lna_steer: cascode groups B and C with their drivers

* B feeds the tank with A in high gain, and C dumps three quarters of the
* signal current into a local dump node in low gain. Every unit matches lna_gm's unit A
* and stays its own instance, so mismatch draws per device.
.subckt lna_steer x tank gain en vcas vdd vss

* group B, gates on gb
XMB1 tank gb x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
XMB2 tank gb x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
XMB3 tank gb x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06

* group C, gates on gc
XMC1 dump gc x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
XMC2 dump gc x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
XMC3 dump gc x vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06

* dump node, fed through 20 ohm and decoupled by 40 pF (22 units) to vss, so the
* current that C dumps closes on chip and never crosses the supply's
* damping resistor, whose voltage the tank would pass on to the follower.
* The drop stays near 50 mV, because a lower drain on C than on A would
* shift the split toward A.
XRdump vdd dump sky130_fd_pr__res_generic_po w=24 l=10
XCdump1 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump2 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump3 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump4 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump5 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump6 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump7 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump8 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump9 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump10 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump11 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump12 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump13 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump14 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump15 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump16 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump17 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump18 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump19 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump20 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump21 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdump22 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate decaps, 4 pF a group in three units of 26 um, over 12 times the group's Cgs
* A softer gate lets node x swing it through Cgs and the tank through Cgd,
* which costs the unit gm. A's gate network in lna_gm is a third of this
* one, so all seven units lose alike and the split holds.
XCgb1 gb vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCgb2 gb vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCgb3 gb vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCgc1 gc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCgc2 gc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCgc3 gc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* drivers on vcas
* An 80 um pull-up turns a group on in about 2 ns, while the 1 um pull-down
* takes about 10 ns to bring the gate the 0.2 V that cuts its current, so
* node x never sees fewer than four units while the gain pin moves either way.
* C's pull-down is 1.5 um long because its gate sees the whole pin swing,
* where B's sees only vcas.
XMPI gainb gain vcas vcas sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMNI gainb gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMPB gb gainb vcas vcas sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
XMNB gb gainb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMPC gc gain vcas vcas sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
XMNC gc gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* weak pull-down, at most 13 uA, so a floating pin selects low gain
* Its gate is on en, so a gain pin held high draws nothing while the LNA is off.
XMNpin gain en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
.ends lna_steer
