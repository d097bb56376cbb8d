* float: the LNA with en left open, and with en low and the gain pin left open
.include "../circuits/lna.sp"
.param vdd=1.8

* Two copies on one supply, each with its own zero-volt meter, with no
* package: X1 has gain high and en open, X2 en low and gain open. Each
* figure is the copy's supply current at the operating point.
Vsupply supply 0 {vdd}
Vdd1 supply vdd1 0
Vdd2 supply vdd2 0

Rs1 in1 0 50
Rs2 in2 0 50
Rl1 out1 0 500
Rl2 out2 0 500

Vgain1 gain1 0 {vdd}
Ven2 en2 0 0
X1 in1 out1 gain1 en1 0 0 0 ibias1 vdd1 0 0 lna
X2 in2 out2 gain2 en2 0 0 0 ibias2 vdd2 0 0 lna
.control
set num_threads=1
op
let en_open_v = v(en1)
let en_open_na = 1e9 * i(vdd1)
let gain_open_v = v(gain2)
let gain_open_na = 1e9 * i(vdd2)
print en_open_v en_open_na gain_open_v gain_open_na
.endc
.end
