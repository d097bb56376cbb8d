* trim_bit: each trim bit alone on an ideal tank node at 2.44 GHz, on and off
.include "../circuits/lna_trim.sp"
.param vdd=1.8

* Each bit sits between its own 1 V ac drive at the tank's DC level and an
* ideal vdd_tank, with its pin driven through 1 kohm as in the fixtures.
Vdd vdd 0 {vdd}
Vcode code 0 {vdd}

* the off level, 0.6 of vdd, as lna_trim's divider makes it
Vmid mid 0 {0.6 * vdd}

Vtank0 tank0 0 dc {vdd} ac 1
Rpin0 code trim0 1k
Xbit0 tank0 vdd trim0 mid vdd 0 lna_trim_bit0

Vtank1 tank1 0 dc {vdd} ac 1
Rpin1 code trim1 1k
Xbit1 tank1 vdd trim1 mid vdd 0 lna_trim_bit1

Vtank2 tank2 0 dc {vdd} ac 1
Rpin2 code trim2 1k
Xbit2 tank2 vdd trim2 mid vdd 0 lna_trim_bit2

.control
set num_threads=1
let omega = 2 * pi * 2.44e9

* on, every pin high
ac lin 1 2.44g 2.44g
let y0 = -i(vtank0)
let y1 = -i(vtank1)
let y2 = -i(vtank2)
let q_bit0 = imag(y0) / real(y0)
let q_bit1 = imag(y1) / real(y1)
let q_bit2 = imag(y2) / real(y2)
let c_on_bit0_pf = imag(y0) / omega * 1e12
let c_on_bit1_pf = imag(y1) / omega * 1e12
let c_on_bit2_pf = imag(y2) / omega * 1e12

* off
alter vcode dc=0
ac lin 1 2.44g 2.44g
let y0 = -i(vtank0)
let y1 = -i(vtank1)
let y2 = -i(vtank2)
let q_off_bit0 = imag(y0) / real(y0)
let q_off_bit1 = imag(y1) / real(y1)
let q_off_bit2 = imag(y2) / real(y2)
let c_off_bit0_pf = imag(y0) / omega * 1e12
let c_off_bit1_pf = imag(y1) / omega * 1e12
let c_off_bit2_pf = imag(y2) / omega * 1e12

let q_on_bit0 = ac1.q_bit0
let q_on_bit1 = ac1.q_bit1
let q_on_bit2 = ac1.q_bit2
let c_on_bit0_pf = ac1.c_on_bit0_pf
let c_on_bit1_pf = ac1.c_on_bit1_pf
let c_on_bit2_pf = ac1.c_on_bit2_pf
let step_bit0_pf = c_on_bit0_pf - c_off_bit0_pf
let step_bit1_pf = c_on_bit1_pf - c_off_bit1_pf
let step_bit2_pf = c_on_bit2_pf - c_off_bit2_pf
let q_on_min = min(q_on_bit0, min(q_on_bit1, q_on_bit2))
let step_min_pf = min(step_bit0_pf, min(step_bit1_pf / 2, step_bit2_pf / 4))
print q_on_bit0 q_on_bit1 q_on_bit2 q_on_min c_on_bit0_pf c_on_bit1_pf c_on_bit2_pf
print c_off_bit0_pf c_off_bit1_pf c_off_bit2_pf step_bit0_pf step_bit1_pf step_bit2_pf step_min_pf
print q_off_bit0 q_off_bit1 q_off_bit2
.endc
.end
