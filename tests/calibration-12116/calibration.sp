* calibration
Vtrim0 code0 0 0
Vtrim1 code1 0 0
Vtrim2 code2 0 0
Vcopy0 copy0 0 0
Vcopy1 copy1 0 0
Vcopy2 copy2 0 0
Bcode code 0 v = v(code0) + 2 * v(code1) + 4 * v(code2)
Vin in 0 dc 0 ac 1
Bout out 0 v = v(in) / (1 + (v(code) - 6) ** 2)
Rout out 0 1k
.control
setplot const
let best_gain = -1000
let trim_code = 0
let best_level0 = 0
let best_level1 = 0
let best_level2 = 0
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
let level0 = $b0 * 1.0
alter vtrim0 dc=$&level0
let level1 = $b1 * 1.0
alter vtrim1 dc=$&level1
let level2 = $b2 * 1.0
alter vtrim2 dc=$&level2
ac lin 1 2.44g 2.44g
let gain = db(v(out))
if gain > const.best_gain
let const.best_gain = gain
let const.trim_code = 4 * $b2 + 2 * $b1 + $b0
let const.best_level0 = level0
let const.best_level1 = level1
let const.best_level2 = level2
end
end
end
end
let level0 = const.best_level0
alter vtrim0 dc=$&level0
alter vcopy0 dc=$&level0
let level1 = const.best_level1
alter vtrim1 dc=$&level1
alter vcopy1 dc=$&level1
let level2 = const.best_level2
alter vtrim2 dc=$&level2
alter vcopy2 dc=$&level2
destroy all

op
let copy = v(copy0) + 2 * v(copy1) + 4 * v(copy2)
echo "calibrated $&const.trim_code copy $&copy"
.endc
.end
