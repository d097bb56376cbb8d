* balun: tank coil as the primary of a transformer with a centre-tapped secondary

* Each winding is the coil model written out (series L and R for a Q of 8 at
* 2.44 GHz, 15 fF per nH of the whole winding), because a K element only
* couples inductors of the same subcircuit. The centre tap is the secondary's
* supply return, so sec_p and sec_n sit at the tank's DC level.
* Dots: tank, sec_p and the centre tap. A rising current from tank into the
* primary drives sec_p up and sec_n down.
.subckt balun tank sec_p sec_n vdd_tank

* primary, the tank coil
Lp tank prim 1.0n
Rp prim vdd_tank 1.910
Cp tank vdd_tank 15f

* secondary halves, 0.4 nH each, so the secondary swings about 0.95 times the
* tank. At 1.0 nH it swung 1.5 times, and the followers cut off 6 dB below
* the single-ended LNA's compression point; at 0.5 nH, once the trim centred
* every corner, ss_cold still compressed at -17.6 dBm (doc/failures.rst).
Lsp sec_p half_p 0.4n
Rsp half_p vdd_tank 0.766
Lsn vdd_tank half_n 0.4n
Rsn half_n sec_n 0.766

* The whole secondary is 2 x 0.4 nH x (1 + 0.8) = 1.44 nH, so the coil rule
* gives 21.6 fF. It is lumped across sec_p and sec_n, because in an interleaved
* winding the neighbouring turns belong to opposite halves, and the common
* mode puts almost no voltage between them.
Cs sec_p sec_n 21.6f

* k is an assumption until the drawn transformer is solved. Interleaved
* on-chip windings reach 0.7 to 0.8, so each half takes 0.75 to the primary
* (0.79 to the whole secondary), and the halves, wound together, 0.8.
* A testbench skews the halves by altering Kp and Kn of one instance.
Kp Lp Lsp 0.75
Kn Lp Lsn 0.75
Kh Lsp Lsn 0.8

* Inter-winding capacitance, 30 fF for about 600 um of side-by-side tracks,
* lumped half at each pair of facing ends. The primary's tank end faces
* sec_p, and its supply end faces sec_n.
Cc_hot tank sec_p 15f
Cc_cold vdd_tank sec_n 15f
.ends balun
