* esd_out: HBM-like zaps into rf_in, both ways, with vss_out as the return
.include "../circuits/lna.sp"
.include "esd_fixture.sp"
.param vdd=1.8

* vss's pin is left open, so the zap crosses the ground pins' diodes. The
* follower and the vdd decap sit between vdd and vss_out, so the rail figure
* is the larger of vdd to vss and vdd to vss_out.
Xhbm_pos zap_pos hbm polarity=1
Xpos zap_pos vdd_pos open_pos 0 lna_unpowered

Xhbm_neg zap_neg hbm polarity=-1
Xneg zap_neg vdd_neg open_neg 0 lna_unpowered

.control
set num_threads=1
* nutmeg has no two-argument max
define max2(a, b) (a + b + abs(a - b)) / 2
save v(zap_pos) v(zap_neg)
+ v(xpos.xdut.xinput.pad_gate) v(xneg.xdut.xinput.pad_gate)
+ v(xpos.xdut.gate) v(xneg.xdut.gate)
+ v(xpos.xdut.source) v(xneg.xdut.source)
+ v(xpos.xdut.xcore.x) v(xneg.xdut.xcore.x)
+ v(vdd_pos) v(vdd_neg) v(xpos.vss) v(xneg.vss)
+ v(xpos.vss_out) v(xneg.vss_out)
+ @d.xpos.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xpos.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xpos.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xpos.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xneg.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xneg.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xneg.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xneg.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]

* diodes' series resistance
* The kit's ESD diodes (diode_pw2nd_05v5_esd, _pd2nw_05v5_esd) put 1.11 ohm
* in series whatever their area and perim, so each of our diodes gets the same
* 1.11 ohm, with no credit for the ground pair's longer edge. The model divides
* rs by area (a DC sweep at 1 A reads 1.110 ohm), so rs is 1.11 ohm times area,
* 41.63 at 37.5 um2 and 83.26 at 75 um2. It also replaces the kit's rs of 1e-11
* ohm, whose node of 1e11 S stops the transient at the first zap edge.
altermod xpos.xdut.xesd.xdvss:ndiode rs=41.63
altermod xpos.xdut.xesd.xdvdd:pdiode rs=41.63
altermod xpos.xdut.xesd.xdout_low:ndiode rs=83.26
altermod xpos.xdut.xesd.xdout_high:pdiode rs=83.26
altermod xneg.xdut.xesd.xdvss:ndiode rs=41.63
altermod xneg.xdut.xesd.xdvdd:pdiode rs=41.63
altermod xneg.xdut.xesd.xdout_low:ndiode rs=83.26
altermod xneg.xdut.xesd.xdout_high:pdiode rs=83.26
tran 1n 400n

* A run cut short still has peaks, so every figure rests on a measure
* at the last time point.
meas tran zap_end_v find v(zap_pos) at=400n
let reached = 1 + 0 * zap_end_v

* each zap's peaks
let gs = vecmax(abs(v(xpos.xdut.gate) - v(xpos.xdut.source)))
let gx = vecmax(abs(v(xpos.xdut.gate) - v(xpos.xdut.xcore.x)))
let gb = vecmax(abs(v(xpos.xdut.gate) - v(xpos.vss)))
let gsx = max2(gs, gx)
let gate_oxide_pos_v = max2(gsx, gb)
let c_in_pos_v = vecmax(abs(v(zap_pos) - v(xpos.xdut.xinput.pad_gate)))
let rail = vecmax(abs(v(vdd_pos) - v(xpos.vss)))
let rail_out = vecmax(abs(v(vdd_pos) - v(xpos.vss_out)))
let clamp_pos_v = max2(rail, rail_out)
let down = vecmax(abs(@d.xpos.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let up = vecmax(abs(@d.xpos.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let low = vecmax(abs(@d.xpos.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let high = vecmax(abs(@d.xpos.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let pad = max2(up, down)
let ground = max2(low, high)
let diode_pos_ma = 1e3 * max2(pad, ground)

let gs = vecmax(abs(v(xneg.xdut.gate) - v(xneg.xdut.source)))
let gx = vecmax(abs(v(xneg.xdut.gate) - v(xneg.xdut.xcore.x)))
let gb = vecmax(abs(v(xneg.xdut.gate) - v(xneg.vss)))
let gsx = max2(gs, gx)
let gate_oxide_neg_v = max2(gsx, gb)
let c_in_neg_v = vecmax(abs(v(zap_neg) - v(xneg.xdut.xinput.pad_gate)))
let rail = vecmax(abs(v(vdd_neg) - v(xneg.vss)))
let rail_out = vecmax(abs(v(vdd_neg) - v(xneg.vss_out)))
let clamp_neg_v = max2(rail, rail_out)
let down = vecmax(abs(@d.xneg.xdut.xesd.xdvss.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let up = vecmax(abs(@d.xneg.xdut.xesd.xdvdd.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let low = vecmax(abs(@d.xneg.xdut.xesd.xdout_low.dsky130_fd_pr__diode_pw2nd_05v5[id]))
let high = vecmax(abs(@d.xneg.xdut.xesd.xdout_high.dsky130_fd_pr__diode_pd2nw_05v5[id]))
let pad = max2(up, down)
let ground = max2(low, high)
let diode_neg_ma = 1e3 * max2(pad, ground)

* worst over the two zaps
let gate_oxide_peak_v = reached * max2(gate_oxide_pos_v, gate_oxide_neg_v)
let c_in_peak_v = reached * max2(c_in_pos_v, c_in_neg_v)
let clamp_peak_v = reached * max2(clamp_pos_v, clamp_neg_v)
let diode_peak_ma = reached * max2(diode_pos_ma, diode_neg_ma)
print gate_oxide_pos_v gate_oxide_neg_v c_in_pos_v c_in_neg_v
print clamp_pos_v clamp_neg_v diode_pos_ma diode_neg_ma
print gate_oxide_peak_v c_in_peak_v clamp_peak_v diode_peak_ma
.endc
.end
