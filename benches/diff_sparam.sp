* diff_sparam: input match with the mixer loads, and the three-port for the stability of both output modes
.include "../circuits/lna_diff.sp"
.include "diff_fixture.sp"
.param vdd=1.8

* Each copy is driven at one port by a 2 V EMF behind the port resistance,
* with the other ports terminated, so that a unit wave is incident there.
* Then S(i, j) = V(i) for i other than j, and S(j, j) = V(j) - 1. One AC
* sweep reads every column at once, which runs far faster than .sp over
* three ports of these copies. The mode is switched on all of them by vlevel.
Vlevel level 0 {vdd}

* three-port at 50 ohm: input, out_p, out_n
Vd1 d1 0 dc 0 ac 2
Rd1 d1 c1_1 50
Xc1 c1_1 c1_2 c1_3 level lna_diff_bench
Rc1_2 c1_2 0 50
Rc1_3 c1_3 0 50

Rc2_1 c2_1 0 50
Xc2 c2_1 c2_2 c2_3 level lna_diff_bench
Vd2 d2 0 dc 0 ac 2
Rd2 d2 c2_2 50
Rc2_3 c2_3 0 50

Rc3_1 c3_1 0 50
Xc3 c3_1 c3_2 c3_3 level lna_diff_bench
Rc3_2 c3_2 0 50
Vd3 d3 0 dc 0 ac 2
Rd3 d3 c3_3 50

* match over the band, mixer loads in place
Vs src 0 dc 0 ac 1
Rs src in 50
Xmatch in out_p out_n level lna_diff_bench
Rl_p out_p 0 500
Cl_p out_p 0 300f
Rl_n out_n 0 500
Cl_n out_n 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* trim code, the largest high gain of a 2.44 GHz tone
let trim_high = @v.xmatch.vsupply[dc]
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
      alter v.xmatch.vtrim0 dc=$&level0
      alter v.xmatch.vtrim1 dc=$&level1
      alter v.xmatch.vtrim2 dc=$&level2
      ac lin 1 2.44g 2.44g
      let gain = db(v(out_p) - v(out_n))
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
alter v.xmatch.vtrim0 dc=$&level0
alter v.xmatch.vtrim1 dc=$&level1
alter v.xmatch.vtrim2 dc=$&level2
alter v.xc1.vtrim0 dc=$&level0
alter v.xc1.vtrim1 dc=$&level1
alter v.xc1.vtrim2 dc=$&level2
alter v.xc2.vtrim0 dc=$&level0
alter v.xc2.vtrim1 dc=$&level1
alter v.xc2.vtrim2 dc=$&level2
alter v.xc3.vtrim0 dc=$&level0
alter v.xc3.vtrim1 dc=$&level1
alter v.xc3.vtrim2 dc=$&level2
destroy all

* high gain
* S11 = 2 V(in) / V_emf - 1 for a 1 V EMF behind 50 ohm
ac lin 33 2.39g 2.49g
let s11 = 2 * v(in) - 1
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata match_hg.txt s11_re s11_im

ac lin 281 0.1g 14.1g
let s11_re = real(v(c1_1) - 1)
let s11_im = imag(v(c1_1) - 1)
let s21_re = real(v(c1_2))
let s21_im = imag(v(c1_2))
let s31_re = real(v(c1_3))
let s31_im = imag(v(c1_3))
let s12_re = real(v(c2_1))
let s12_im = imag(v(c2_1))
let s22_re = real(v(c2_2) - 1)
let s22_im = imag(v(c2_2) - 1)
let s32_re = real(v(c2_3))
let s32_im = imag(v(c2_3))
let s13_re = real(v(c3_1))
let s13_im = imag(v(c3_1))
let s23_re = real(v(c3_2))
let s23_im = imag(v(c3_2))
let s33_re = real(v(c3_3) - 1)
let s33_im = imag(v(c3_3) - 1)
wrdata threeport_hg.txt s11_re s11_im s12_re s12_im s13_re s13_im s21_re s21_im s22_re s22_im s23_re s23_im s31_re s31_im s32_re s32_im s33_re s33_im


* low gain
alter vlevel dc=0

* S11 = 2 V(in) / V_emf - 1 for a 1 V EMF behind 50 ohm
ac lin 33 2.39g 2.49g
let s11 = 2 * v(in) - 1
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata match_lg.txt s11_re s11_im

ac lin 281 0.1g 14.1g
let s11_re = real(v(c1_1) - 1)
let s11_im = imag(v(c1_1) - 1)
let s21_re = real(v(c1_2))
let s21_im = imag(v(c1_2))
let s31_re = real(v(c1_3))
let s31_im = imag(v(c1_3))
let s12_re = real(v(c2_1))
let s12_im = imag(v(c2_1))
let s22_re = real(v(c2_2) - 1)
let s22_im = imag(v(c2_2) - 1)
let s32_re = real(v(c2_3))
let s32_im = imag(v(c2_3))
let s13_re = real(v(c3_1))
let s13_im = imag(v(c3_1))
let s23_re = real(v(c3_2))
let s23_im = imag(v(c3_2))
let s33_re = real(v(c3_3) - 1)
let s33_im = imag(v(c3_3) - 1)
wrdata threeport_lg.txt s11_re s11_im s12_re s12_im s13_re s13_im s21_re s21_im s22_re s22_im s23_re s23_im s31_re s31_im s32_re s32_im s33_re s33_im
let trim_code = const.best_code
print trim_code

.endc
.end
