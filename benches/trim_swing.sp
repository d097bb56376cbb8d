* trim_swing: the trim switches' peak voltages under one large 2.44 GHz tone in high gain
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

* -13 dBm sits near the input's 1 dB compression point in high gain. The
* tone is read over its last 2 ns, once the tank has rung up.
.param pin_dbm=-13
Vs src 0 dc 0 ac 1 sin(0 {sqrt(0.4) * pwr(10, pin_dbm / 20)} 2.44g)
Rs src in 50
Vlevel level 0 {vdd}
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1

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

save v(xlna.xdut.tank) v(xlna.xdut.xload.vdd_tank)
+ v(xlna.xdut.xload.xtrim.xbit0.gate) v(xlna.xdut.xload.xtrim.xbit0.switch_a) v(xlna.xdut.xload.xtrim.xbit0.node_b)
+ v(xlna.xdut.xload.xtrim.xbit1.gate) v(xlna.xdut.xload.xtrim.xbit1.switch_a) v(xlna.xdut.xload.xtrim.xbit1.node_b)
+ v(xlna.xdut.xload.xtrim.xbit2.gate) v(xlna.xdut.xload.xtrim.xbit2.switch_a) v(xlna.xdut.xload.xtrim.xbit2.node_b)
tran 4p 12n 10n 4p

* per bit, the larger of gate to either node, and node to node, gathered
* by the bit's state at the chosen code
let tank_swing = v(xlna.xdut.tank) - v(xlna.xdut.xload.vdd_tank)
meas tran tank_max max tank_swing
meas tran tank_min min tank_swing
let tank_peak_v = (tank_max - tank_min) / 2
foreach bit 0 1 2
  let gate = v(xlna.xdut.xload.xtrim.xbit{$bit}.gate)
  let switch_a = v(xlna.xdut.xload.xtrim.xbit{$bit}.switch_a)
  let node_b = v(xlna.xdut.xload.xtrim.xbit{$bit}.node_b)
  let oxide_a = abs(gate - switch_a)
  let oxide_b = abs(gate - node_b)
  let oxide = (oxide_a + oxide_b + abs(oxide_a - oxide_b)) / 2
  let channel = abs(switch_a - node_b)
  let nodes = (switch_a + node_b - abs(switch_a - node_b)) / 2
  meas tran oxide_bit{$bit} max oxide
  meas tran channel_bit{$bit} max channel
  meas tran node_low_bit{$bit} min nodes
end
let on0 = const.best_level0 gt 0
let on1 = const.best_level1 gt 0
let on2 = const.best_level2 gt 0
let oxide_on_peak_v = max(oxide_bit0 * on0, max(oxide_bit1 * on1, oxide_bit2 * on2))
let oxide_off_peak_v = max(oxide_bit0 * (1 - on0), max(oxide_bit1 * (1 - on1), oxide_bit2 * (1 - on2)))
let channel_peak_v = max(channel_bit0, max(channel_bit1, channel_bit2))
let node_min_v = min(node_low_bit0, min(node_low_bit1, node_low_bit2))
let trim_code = const.best_code
print tank_peak_v channel_peak_v node_min_v trim_code

* A state that no bit is in at this code prints nothing.
if oxide_off_peak_v > 0
  print oxide_off_peak_v
end
if oxide_on_peak_v > 0
  print oxide_on_peak_v
end
.endc
.end
