* coil: lumped model of Lg, Ls and Ld

* Series L and R with a parallel C of 15 fF per nH, so the self-resonance
* is f_srf = 41 GHz / l[nH]. R = 2 pi f0 l a / 8 with a = 1 - (f0 / f_srf)^2
* at f0 = 2.44 GHz gives an effective inductance l / a and an effective
* resistance R / a^2 there, hence a Q of 8. The values are written inline
* because ngspice garbles .param lines in a subcircuit that is defined twice.
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {6.283185307 * 2.44g * l * (1 - (6.283185307 * 2.44g * l * sqrt(15f / 1n)) ** 2) / 8}
C1 a b {15f * l / 1n}
.ends coil
