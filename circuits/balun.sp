* balun: LC lattice from the 50 ohm input to the two 50 ohm half inputs
.include "coil.sp"

* Each arm has a reactance of sqrt(50 x 100) = 70.7 ohm at 2.44 GHz, so the
* lattice turns the 50 ohm source into 100 ohm balanced. The low-pass arm
* (series L, shunt C) lags by 90 degrees and the high-pass arm leads by 90.
.subckt balun in out_p out_n vss

* 4.30 nH nominal is 4.61 nH effective at 2.44 GHz, self-resonant at 9.5 GHz
XLp in out_p coil l=4.30n
XLn out_n vss coil l=4.30n

* 0.92 pF, one 21.4 um unit
XCp out_p vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
XCn in out_n sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4

* wire loads to the half inputs, estimates
Cw_p out_p vss 20f
Cw_n out_n vss 20f
.ends balun
