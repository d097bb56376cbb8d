* wake: bias settling after en rises, for the datasheet's wake-up curve
.include "../circuits/lna.sp"
.include "../benches/fixture.sp"
.param vdd=1.8

* on from the operating point, off from 1 us, on again at 11 us, no tone in
* the transient
.param t_off=1u t_on=11u t_end=17u
Vlevel level 0 {vdd}
Ven enable 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 1n} 0 {t_on} 0 {t_on + 1n} {vdd})
Vs src 0 dc 0 ac 1
Rs src in 50
Xlna in out level enable lna_bench_switched
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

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
save i(l.xlna.xdut.xinput.xls.l1) v(xlna.xdut.xcore.vcas) v(xlna.xdut.gate) v(xlna.xdut.xcore.x)
tran 1n 17u 0 20n

* each quantity as a share of its value with en high, at the operating point
let after_us = (time - 11e-6) * 1e6
let m1 = i(l.xlna.xdut.xinput.xls.l1)
let vcas = v(xlna.xdut.xcore.vcas)
let gate = v(xlna.xdut.gate)
let x = v(xlna.xdut.xcore.x)
let m1_share = m1 / m1[0]
let vcas_share = vcas / vcas[0]
let gate_share = gate / gate[0]
let x_share = x / x[0]
let m1_on_ma = 1e3 * m1[0]
let vcas_on_v = vcas[0]
let gate_on_v = gate[0]
let x_on_v = x[0]
print m1_on_ma vcas_on_v gate_on_v x_on_v
wrdata wake.dat after_us m1_share vcas_share gate_share x_share
.endc
.end
