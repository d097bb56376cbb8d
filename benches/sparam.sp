* sparam: input match with the mixer load, and stability with 50 ohm ports
.include "../circuits/lna.sp"
.include "fixture.sp"
.param vdd=1.8

Vhigh high 0 {vdd}
Vlow low 0 0

* match over the band, mixer load in place
Vs_hg src_hg 0 dc 0 ac 1
Rs_hg src_hg in_hg 50
Xhg in_hg out_hg high lna_bench
Rl_hg out_hg 0 500
Cl_hg out_hg 0 300f

Vs_lg src_lg 0 dc 0 ac 1
Rs_lg src_lg in_lg 50
Xlg in_lg out_lg low lna_bench
Rl_lg out_lg 0 500
Cl_lg out_lg 0 300f

* two-ports for K and delta, one copy a mode
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xph p1 p2 high lna_bench
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
Vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
Xpl p3 p4 low lna_bench
Vp4 p4 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* trim code, the largest high gain of a 2.44 GHz tone
let trim_high = @v.xhg.vsupply[dc]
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
      alter v.xhg.vtrim0 dc=$&level0
      alter v.xhg.vtrim1 dc=$&level1
      alter v.xhg.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(out_hg))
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
alter v.xhg.vtrim0 dc=$&level0
alter v.xhg.vtrim1 dc=$&level1
alter v.xhg.vtrim2 dc=$&level2
alter v.xlg.vtrim0 dc=$&level0
alter v.xlg.vtrim1 dc=$&level1
alter v.xlg.vtrim2 dc=$&level2
alter v.xph.vtrim0 dc=$&level0
alter v.xph.vtrim1 dc=$&level1
alter v.xph.vtrim2 dc=$&level2
alter v.xpl.vtrim0 dc=$&level0
alter v.xpl.vtrim1 dc=$&level1
alter v.xpl.vtrim2 dc=$&level2
destroy all

* S11 = 2 V(in) / V_emf - 1 for a 1 V EMF behind 50 ohm
ac lin 33 2.39g 2.49g
let s11_hg = 2 * v(in_hg) - 1
let s11_lg = 2 * v(in_lg) - 1
let s11_hg_re = real(s11_hg)
let s11_hg_im = imag(s11_hg)
let s11_lg_re = real(s11_lg)
let s11_lg_im = imag(s11_lg)
wrdata match.txt s11_hg_re s11_hg_im s11_lg_re s11_lg_im

sp lin 199 0.1g 10g
let s11_re_hg = real(s_1_1)
let s11_im_hg = imag(s_1_1)
let s12_re_hg = real(s_1_2)
let s12_im_hg = imag(s_1_2)
let s21_re_hg = real(s_2_1)
let s21_im_hg = imag(s_2_1)
let s22_re_hg = real(s_2_2)
let s22_im_hg = imag(s_2_2)
let s11_re_lg = real(s_3_3)
let s11_im_lg = imag(s_3_3)
let s12_re_lg = real(s_3_4)
let s12_im_lg = imag(s_3_4)
let s21_re_lg = real(s_4_3)
let s21_im_lg = imag(s_4_3)
let s22_re_lg = real(s_4_4)
let s22_im_lg = imag(s_4_4)
let trim_code = const.best_code
print trim_code
wrdata twoport.txt s11_re_hg s11_im_hg s12_re_hg s12_im_hg s21_re_hg s21_im_hg s22_re_hg s22_im_hg s11_re_lg s11_im_lg s12_re_lg s12_im_lg s21_re_lg s21_im_lg s22_re_lg s22_im_lg
.endc
.end
