* tran: a -40 dBm tone through both gain toggles
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* -40 dBm available from 50 ohm is a 6.325 mV peak EMF
Vs src 0 dc 0 ac 1 sin(0 6.3246m 2.44g)
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

* M1's saturation voltage from a bench probe: one of M1's fingers, copied
* outside the LNA, whose gate, source and drain follow M1's, so the margin
* reads the same on the schematic and on the extracted core
Eprobe_g probe_g 0 xlna.xdut.gate 0 1
Eprobe_s probe_s 0 xlna.xdut.source 0 1
Eprobe_d probe_d 0 xlna.xdut.xcore.x 0 1
XMprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* high gain, low from 25 ns, high again from 175 ns, 1 ns edges
* The operating point needs no start-up, so the first toggle comes at 25 ns.
* Each toggle gets 150 ns, because the gain still creeps up by about 0.01 dB
* per 10 ns at its end and settle_ns is read against that end. Toggles fall on
* whole tone periods (61 periods in 25 ns), so vcas is read at one phase.
Vlevel level 0 pwl(0 {vdd} 25n {vdd} 26n 0 175n 0 176n {vdd})

* KLU only speeds the matrix solves here. The noise bench keeps the default solver.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the steps right after a toggle are attoseconds, so times keep 17 digits
set numdgt=17

* trim code, the largest high gain of a 2.44 GHz tone
let trim_high = @v.xlna.vsupply[dc]
setplot const
let best_gain = -1000
let best_code = 0
let best_level0 = 0
let best_level1 = 0
let best_level2 = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level0 = $b0 * const.trim_high
      let level1 = $b1 * const.trim_high
      let level2 = $b2 * const.trim_high
      alter v.xlna.vtrim0 dc=$&level0
      alter v.xlna.vtrim1 dc=$&level1
      alter v.xlna.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(out))
      if gain > const.best_gain
        let const.best_gain = gain
        let const.best_code = 4 * $b2 + 2 * $b1 + $b0
        let const.best_level0 = level0
        let const.best_level1 = level1
        let const.best_level2 = level2
      end
    end
  end
end
let level0 = const.best_level0
let level1 = const.best_level1
let level2 = const.best_level2
alter v.xlna.vtrim0 dc=$&level0
alter v.xlna.vtrim1 dc=$&level1
alter v.xlna.vtrim2 dc=$&level2
destroy all
save v(out) v(level) i(v.xlna.vsupply) v(xlna.xdut.xcore.vcas) v(xlna.xdut.xcore.x) v(xlna.xdut.source) @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]

* Trapezoidal steps of h play the tone as if it were higher by (w h)^2 / 12,
* and at ss and ff the tone sits on the slope of the resonances, so a gain
* moves by about 0.0014 dB per ps^2. Absolute gains come from two short runs
* at 6 ps from the operating point. The toggles run at 16 ps, which reads
* the gains up to 0.3 dB off but moves settling, droop and margin little,
* because each is read against the same run. For the same reason the toggle
* run takes a reltol of 2e-3, which saves about a fifth of its Newton work.

* high gain, before the first toggle
tran 6p 20n 0 6p
let supply = -i(v.xlna.vsupply)
wrdata tran_hg.txt v(out) supply v(level)

* both toggles
option reltol=2e-3
tran 16p 325n 0 16p
option reltol=1e-3
let vcas = v(xlna.xdut.xcore.vcas)
let margin = v(xlna.xdut.xcore.x) - v(xlna.xdut.source) - @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
wrdata tran.txt v(out) vcas margin

* low gain
alter @vlevel[pwl] = [ 0 0 20n 0 ]
tran 6p 20n 0 6p
wrdata tran_lg.txt v(out) v(level)
let trim_code = const.best_code
print trim_code
.endc
.end
