* esd: HBM-like zaps into an unpowered LNA, rf_in both ways and vdd
.include "../circuits/lna.sp"
.param vdd=1.8

* An unpowered part as handled. Nothing drives vdd, whose bond is met only
* by the zap into vdd, and vss's downbond is the zap's return. vss_out's pin
* is left open, the harder case for the ground diodes, since a shared paddle
* would bypass them. The mixer, the gain control and the bias generator are
* on chip and off: the mixer load stays, gain sits at vss through its 1 kohm,
* and ibias floats.
.param lbond_vdd=1n rbond_vdd=0.5 lbond_gnd=0.3n rbond_gnd=0.1
.subckt lna_unpowered rf_in vdd
Lgnd vss gnd_in {lbond_gnd}
Rgnd gnd_in 0 {rbond_gnd}
Rl rf_out vss 500
Cl rf_out vss 300f
Rgain gain vss 1k
Xdut rf_in rf_out gain ibias vdd vss vss_out lna
.ends lna_unpowered

* A 0 to 2 kV ramp of 10 ns behind an uncharged 100 pF and 1.5 kohm drives
* the same current as the charged 100 pF discharging.
Vhbm_pos hbm_pos 0 pwl(0 0 10n 2k)
Chbm_pos hbm_pos c_pos 100p
Rhbm_pos c_pos zap_pos 1.5k
Xpos zap_pos vdd_pos lna_unpowered

Vhbm_neg hbm_neg 0 pwl(0 0 10n -2k)
Chbm_neg hbm_neg c_neg 100p
Rhbm_neg c_neg zap_neg 1.5k
Xneg zap_neg vdd_neg lna_unpowered

* into vdd through its bond, with rf_in open
Vhbm_vdd hbm_vdd 0 pwl(0 0 10n 2k)
Chbm_vdd hbm_vdd c_vdd 100p
Rhbm_vdd c_vdd zap_vdd 1.5k
Lbond_vdd zap_vdd bond_vdd {lbond_vdd}
Rbond_vdd bond_vdd vdd_vdd {rbond_vdd}
Xvdd open_vdd vdd_vdd lna_unpowered

.control
set num_threads=1
save v(zap_pos) v(zap_neg) v(open_vdd)
+ v(xpos.xdut.xinput.pad_gate) v(xneg.xdut.xinput.pad_gate) v(xvdd.xdut.xinput.pad_gate)
+ v(xpos.xdut.gate) v(xneg.xdut.gate) v(xvdd.xdut.gate)
+ v(xpos.xdut.source) v(xneg.xdut.source) v(xvdd.xdut.source)
+ v(xpos.xdut.xcore.x) v(xneg.xdut.xcore.x) v(xvdd.xdut.xcore.x)
+ v(vdd_pos) v(vdd_neg) v(vdd_vdd) v(xpos.vss) v(xneg.vss) v(xvdd.vss)
+ @d.xpos.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xpos.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xpos.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xpos.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xneg.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xneg.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xneg.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xneg.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xvdd.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xvdd.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xvdd.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xvdd.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]
* The kit's diode models carry rs near 1e-11 ohm, a node of 1e11 S that
* stops the transient at the first zap edge. rs is set to zero, which is
* the same diode, since its I-V has no ohmic part either way.
altermod xpos.xdut.xesd.xdvss:ndiode rs=0
altermod xpos.xdut.xesd.xdvdd:pdiode rs=0
altermod xpos.xdut.xesd.xdout_low:ndiode rs=0
altermod xpos.xdut.xesd.xdout_high:pdiode rs=0
altermod xneg.xdut.xesd.xdvss:ndiode rs=0
altermod xneg.xdut.xesd.xdvdd:pdiode rs=0
altermod xneg.xdut.xesd.xdout_low:ndiode rs=0
altermod xneg.xdut.xesd.xdout_high:pdiode rs=0
altermod xvdd.xdut.xesd.xdvss:ndiode rs=0
altermod xvdd.xdut.xesd.xdvdd:pdiode rs=0
altermod xvdd.xdut.xesd.xdout_low:ndiode rs=0
altermod xvdd.xdut.xesd.xdout_high:pdiode rs=0
tran 1n 400n

* each zap's peaks
* nutmeg has no two-argument max, so the larger of a and b is (a + b + |a - b|) / 2
let gs = vecmax(abs(v(xpos.xdut.gate) - v(xpos.xdut.source)))
let gx = vecmax(abs(v(xpos.xdut.gate) - v(xpos.xdut.xcore.x)))
let gb = vecmax(abs(v(xpos.xdut.gate) - v(xpos.vss)))
let gsx = (gs + gx + abs(gs - gx)) / 2
let gate_oxide_pos_v = (gsx + gb + abs(gsx - gb)) / 2
let c_in_pos_v = vecmax(abs(v(zap_pos) - v(xpos.xdut.xinput.pad_gate)))
let clamp_pos_v = vecmax(abs(v(vdd_pos) - v(xpos.vss)))
let up = vecmax(abs(@d.xpos.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let down = vecmax(abs(@d.xpos.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let low = vecmax(abs(@d.xpos.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let high = vecmax(abs(@d.xpos.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let pad = (up + down + abs(up - down)) / 2
let ground = (low + high + abs(low - high)) / 2
let diode_pos_ma = 1e3 * (pad + ground + abs(pad - ground)) / 2

let gs = vecmax(abs(v(xneg.xdut.gate) - v(xneg.xdut.source)))
let gx = vecmax(abs(v(xneg.xdut.gate) - v(xneg.xdut.xcore.x)))
let gb = vecmax(abs(v(xneg.xdut.gate) - v(xneg.vss)))
let gsx = (gs + gx + abs(gs - gx)) / 2
let gate_oxide_neg_v = (gsx + gb + abs(gsx - gb)) / 2
let c_in_neg_v = vecmax(abs(v(zap_neg) - v(xneg.xdut.xinput.pad_gate)))
let clamp_neg_v = vecmax(abs(v(vdd_neg) - v(xneg.vss)))
let up = vecmax(abs(@d.xneg.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let down = vecmax(abs(@d.xneg.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let low = vecmax(abs(@d.xneg.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let high = vecmax(abs(@d.xneg.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let pad = (up + down + abs(up - down)) / 2
let ground = (low + high + abs(low - high)) / 2
let diode_neg_ma = 1e3 * (pad + ground + abs(pad - ground)) / 2

let gs = vecmax(abs(v(xvdd.xdut.gate) - v(xvdd.xdut.source)))
let gx = vecmax(abs(v(xvdd.xdut.gate) - v(xvdd.xdut.xcore.x)))
let gb = vecmax(abs(v(xvdd.xdut.gate) - v(xvdd.vss)))
let gsx = (gs + gx + abs(gs - gx)) / 2
let gate_oxide_vdd_v = (gsx + gb + abs(gsx - gb)) / 2
let c_in_vdd_v = vecmax(abs(v(open_vdd) - v(xvdd.xdut.xinput.pad_gate)))
let clamp_vdd_v = vecmax(abs(v(vdd_vdd) - v(xvdd.vss)))
let up = vecmax(abs(@d.xvdd.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let down = vecmax(abs(@d.xvdd.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let low = vecmax(abs(@d.xvdd.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let high = vecmax(abs(@d.xvdd.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let pad = (up + down + abs(up - down)) / 2
let ground = (low + high + abs(low - high)) / 2
let diode_vdd_ma = 1e3 * (pad + ground + abs(pad - ground)) / 2

* worst over the three zaps
let pair = (gate_oxide_pos_v + gate_oxide_neg_v + abs(gate_oxide_pos_v - gate_oxide_neg_v)) / 2
let gate_oxide_peak_v = (pair + gate_oxide_vdd_v + abs(pair - gate_oxide_vdd_v)) / 2
let pair = (c_in_pos_v + c_in_neg_v + abs(c_in_pos_v - c_in_neg_v)) / 2
let c_in_peak_v = (pair + c_in_vdd_v + abs(pair - c_in_vdd_v)) / 2
let pair = (clamp_pos_v + clamp_neg_v + abs(clamp_pos_v - clamp_neg_v)) / 2
let clamp_peak_v = (pair + clamp_vdd_v + abs(pair - clamp_vdd_v)) / 2
let pair = (diode_pos_ma + diode_neg_ma + abs(diode_pos_ma - diode_neg_ma)) / 2
let diode_peak_ma = (pair + diode_vdd_ma + abs(pair - diode_vdd_ma)) / 2
print gate_oxide_pos_v gate_oxide_neg_v gate_oxide_vdd_v c_in_pos_v c_in_neg_v c_in_vdd_v
print clamp_pos_v clamp_neg_v clamp_vdd_v diode_pos_ma diode_neg_ma diode_vdd_ma
print gate_oxide_peak_v c_in_peak_v clamp_peak_v diode_peak_ma
.endc
.end
