# Tests for the LNA model, its Icarus runs and the model bench's measurements

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. measure rf.tcl]
source [file join $here .. model run.tcl]

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected a $actual {
        lassign $pair want tol
        if {![string is double -strict $a] || !(abs($a - $want) <= $tol)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc case {name} {
    return [file join $::cases $name]
}

# a3 that puts the intercept of y = a1*x + a3*x^3 at iip3_dbm, from
# A^2 = (4/3) * |a1 / a3| and P = A^2 / (2 * 50 ohm)
proc cubic_a3 {a1 iip3_dbm} {
    set a2 [expr {2.0 * 50.0 * 1e-3 * 10.0 ** ($iip3_dbm / 10.0)}]
    return [expr {-4.0 / 3.0 * $a1 / $a2}]
}

# One build folder for the Icarus runs
set work [file join [temporaryDirectory] model-[pid]]
file mkdir $work
set levels {-70 -65 -60 -55 -50 -45 -40 -35 -30}

# a1 = 5 with the intercept at -15 dBm in high gain, and a1 = 1.25 with the
# intercept at -5 dBm in low gain, F = 2 (3.01 dB) and F = 4 (6.02 dB)
set program [model::build $work [dict create \
    A1_HIGH 5.0 A3_HIGH [cubic_a3 5.0 -15.0] F_HIGH 2.0 \
    A1_LOW 1.25 A3_LOW [cubic_a3 1.25 -5.0] F_LOW 4.0 \
    SAMPLE_RATE 40e9 WAKE_NS 0.0 SEED 1]]

proc model_iip3 {program name high} {
    set tones [rf::read_tones [model::tones $program $name $high $::levels] $::levels]
    rf::two_tone_iip3 [rf::column $tones level_dbm] [rf::column $tones out_2440] \
        [rf::column $tones out_2400]
}

# Known cubic through the model

test model-path-1 {known cubic gives its IIP3 within 0.1 dB, high gain} -body {
    dict get [model_iip3 $program path_hg 1] iip3_dbm
} -match near -result {{-15.0 0.1}}

test model-path-2 {low gain takes its own a1 and a3} -body {
    set tones [rf::read_tones [model::tones $program path_lg 0 $levels] $levels]
    set gain [rf::db20 [expr {[lindex [rf::column $tones out_2440] 0]
        / [lindex [rf::column $tones in_2440] 0]}]]
    list $gain [dict get [model_iip3 $program path_lg2 0] iip3_dbm]
} -match near -result {{1.9382 0.001} {-5.0 0.1}}

test model-path-3 {the tones sit on their bins and the products are equal} -body {
    set tones [rf::read_tones [model::tones $program path_bins 1 $levels] $levels]
    list [lindex [rf::column $tones in_2440] 0] \
        [expr {[lindex [rf::column $tones out_2520] 0] / [lindex [rf::column $tones out_2400] 0]}] \
        [expr {[lindex [rf::column $tones out_2480] 0] / [lindex [rf::column $tones out_2440] 0]}]
} -match near -result {{1e-4 1e-12} {1.0 1e-6} {1.0 1e-6}}

test model-path-4 {the model's own noise reads its F in each mode} -body {
    set high [rf::read_table [model::noise $program noise_hg 1 100] 100]
    set low [rf::read_table [model::noise $program noise_lg 0 100] 100]
    list [rf::model_noise_figure [rf::column $high out_power] 5.0 40e9] \
        [rf::model_noise_figure [rf::column $low out_power] 1.25 40e9]
} -match near -result {{3.0103 0.05} {6.0206 0.05}}

test model-path-5 {a fixed seed repeats the noise exactly} -body {
    set first [rf::read_table [model::noise $program noise_a 1 3] 3]
    set second [rf::read_table [model::noise $program noise_b 1 3] 3]
    expr {[rf::column $first out_power] eq [rf::column $second out_power]}
} -result 1

test model-path-6 {noise stays off in the two-tone run} -body {
    set tones [rf::read_tones [model::tones $program path_quiet 1 $levels] $levels]
    expr {[lindex [rf::column $tones out_2400] 0] / (0.75 * abs([cubic_a3 5.0 -15.0]) * 1e-12)}
} -match near -result {{1.0 1e-6}}

test model-path-7 {an unknown parameter fails} -body {
    model::build $work [dict create A1_MID 3.0]
} -returnCodes error -result {model: unknown parameter A1_MID}

test model-path-8 {a testbench that cannot write its table fails} -body {
    model::run $program nowhere/tones [list +run=tones]
} -returnCodes error -match glob -result {model: vvp failed for nowhere/tones*}

test model-path-9 {a run with no mode fails} -body {
    model::run $program bare {}
} -returnCodes error -match glob -result {model: vvp failed for bare*}

test model-path-10 {a noise factor below 1 stops the run} -body {
    set low [model::build [file join $work low] [dict create F_HIGH 0.9]]
    model::noise $low noise_low 1 2
} -setup {
    file mkdir [file join $work low]
} -returnCodes error -match glob -result {model: vvp failed for noise_low*}

# Quadrature term

# Q{x^3} has the gain sin(2 pi f / 40 GHz) / sin(2 pi 2.44 GHz / 40 GHz) at f,
# so the product at 2.40 GHz is (3/4) |a3 + j b3 r(2.40)| A^3 and the one at
# 2.52 GHz takes r(2.52). Two tones at -70 dBm each have A = 1e-4 V.
proc quadrature_gain {frequency} {
    set pi [expr {acos(-1.0)}]
    expr {sin(2.0 * $pi * $frequency / 40e9) / sin(2.0 * $pi * 2.44e9 / 40e9)}
}

proc product {a3 b3 frequency} {
    expr {0.75 * hypot($a3, $b3 * [quadrature_gain $frequency]) * 1e-12}
}

set quadrature_folder [file join $work quadrature]
file mkdir $quadrature_folder
set quadrature [model::build $quadrature_folder [dict create \
    A1_HIGH 5.0 A3_HIGH 0.0 B3_HIGH -500.0 A1_LOW 1.25 A3_LOW -300.0 B3_LOW 400.0 \
    SAMPLE_RATE 40e9 WAKE_NS 0.0 SEED 1]]

test model-ampm-1 {a quadrature term alone makes the products of its equation} -body {
    set tones [rf::read_tones [model::tones $quadrature ampm_hg 1 $levels] $levels]
    list [expr {[lindex [rf::column $tones out_2400] 0] / [product 0.0 -500.0 2.40e9]}] \
        [expr {[lindex [rf::column $tones out_2520] 0] / [product 0.0 -500.0 2.52e9]}] \
        [expr {[lindex [rf::column $tones out_2440] 0] / [lindex [rf::column $tones in_2440] 0]}]
} -match near -result {{1.0 1e-6} {1.0 1e-6} {5.0 1e-6}}

test model-ampm-2 {in-phase and quadrature terms add at right angles} -body {
    set tones [rf::read_tones [model::tones $quadrature ampm_lg 0 $levels] $levels]
    list [expr {[lindex [rf::column $tones out_2400] 0] / [product -300.0 400.0 2.40e9]}] \
        [expr {[lindex [rf::column $tones out_2520] 0] / [product -300.0 400.0 2.52e9]}]
} -match near -result {{1.0 1e-6} {1.0 1e-6}}

# |a3 + j b3| = sqrt(2) |a3| for the intercept at -15 dBm with a1 = 5. The
# 1.56 % lower gain of Q at 2.40 GHz raises it by 0.034 dB, to -14.966 dBm,
# read at the lowest level, where the fundamental is not yet compressed.
test model-ampm-3 {the intercept follows the whole third-order term} -body {
    set part [expr {[cubic_a3 5.0 -15.0] / sqrt(2.0)}]
    set folder [file join $work intercept]
    file mkdir $folder
    set program [model::build $folder [dict create A1_HIGH 5.0 A3_HIGH $part B3_HIGH $part WAKE_NS 0.0]]
    set tones [rf::read_tones [model::tones $program ampm_iip3 1 $levels] $levels]
    expr {[lindex $levels 0] + 10.0 * log10([lindex [rf::column $tones out_2440] 0]
        / [lindex [rf::column $tones out_2400] 0])}
} -match near -result {{-14.966 0.001}}

# Enable and wake-up

set wake_folder [file join $work wake]
file mkdir $wake_folder
set waking [model::build $wake_folder [dict create \
    A1_HIGH 5.0 A3_HIGH [cubic_a3 5.0 -15.0] B3_HIGH -200.0 A1_LOW 1.25 WAKE_NS 2.0 SEED 1]]

test model-wake-1 {the output is zero with en low and for WAKE_NS after it rises} -body {
    set reading [rf::wake_delay [model::wake $waking wake_hg 1 1.0 3.0]]
    list [dict get $reading off_peak] [dict get $reading delay_ns]
} -match near -result {{0.0 0} {2.0 0.025}}

test model-wake-2 {after the wake-up the output is the mode's own} -body {
    set table [rf::read_table [model::wake $waking wake_lg 0 1.0 3.0]]
    set peak 0.0
    foreach time [rf::column $table time_ns] output [rf::column $table vout] {
        if {$time > 2.5} {
            set peak [expr {max($peak, abs($output))}]
        }
    }
    # -30 dBm is 0.01 V peak, and low gain has a1 = 1.25 and no cubic
    expr {$peak / 0.0125}
} -match near -result {{1.0 0.01}}

test model-wake-3 {with no wake-up time the output follows at once} -body {
    set reading [rf::wake_delay [model::wake $program wake_now 1 0.5 0.5]]
    list [dict get $reading off_peak] [dict get $reading delay_ns]
} -match near -result {{0.0 0} {0.0 0}}

test model-wake-4 {the two-tone run waits for the wake-up} -body {
    set awake [rf::read_tones [model::tones $waking wake_tones 1 $levels] $levels]
    set folder [file join $work no_wake]
    file mkdir $folder
    set plain [model::build $folder [dict create \
        A1_HIGH 5.0 A3_HIGH [cubic_a3 5.0 -15.0] B3_HIGH -200.0 WAKE_NS 0.0 SEED 1]]
    set reference [rf::read_tones [model::tones $plain plain_tones 1 $levels] $levels]
    expr {[rf::column $awake out_2400] eq [rf::column $reference out_2400]}
} -result 1

test model-wake-5 {a negative wake-up time stops the run} -body {
    set folder [file join $work negative]
    file mkdir $folder
    model::wake [model::build $folder [dict create WAKE_NS -1.0]] wake_negative 1 1.0 1.0
} -returnCodes error -match glob -result {model: vvp failed for wake_negative*}

test model-wake-6 {a model built without its wake-up time stops the run} -body {
    set folder [file join $work no_wake_time]
    file mkdir $folder
    model::wake [model::build $folder [dict create A1_HIGH 5.0]] wake_missing 1 1.0 1.0
} -returnCodes error -match glob -result {model: vvp failed for wake_missing*}

# en high for 1.5 ns, shorter than the 2 ns wake-up, then low for 1.5 ns
# before the rise that counts
test model-wake-7 {a pulse shorter than the wake-up never wakes it, and the next rise starts again} -body {
    set table [rf::read_table [model::wake $waking wake_pulse 1 3.0 3.0 1.5]]
    set peak_before 0.0
    set first ""
    foreach time [rf::column $table time_ns] output [rf::column $table vout] {
        if {$time < 0} {
            set peak_before [expr {max($peak_before, abs($output))}]
        } elseif {$first eq "" && $output != 0} {
            set first $time
        }
    }
    list $peak_before $first
} -match near -result {{0.0 0} {2.0 0.025}}

test model-wake-8 {an unknown en gives an unknown output} -body {
    set channel [open [model::wake $waking wake_unknown 1 1.0 3.0 0.0 1]]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set unknown 0
    set known_while_unknown 0
    foreach line $lines {
        lassign $line time enable output
        if {$enable eq "x"} {
            if {[string match -nocase *nan* $output]} {
                incr unknown
            } else {
                incr known_while_unknown
            }
        }
    }
    list [expr {$unknown > 30}] $known_while_unknown
} -result {1 0}

# Reading the Icarus table

test model-read-1 {reads a two-tone table} -body {
    set table [rf::read_tones [case tones_good.txt] {-60 -50 -40}]
    list {*}[rf::column $table level_dbm] [lindex [rf::column $table out_2400] 1]
} -match near -result {{-60 0} {-50 0} {-40 0} {1.580999999961e-06 1e-18}}

test model-read-2 {missing output fails} -body {
    rf::read_tones [case no_such_tones.txt] {-60 -50 -40}
} -returnCodes error -match glob -result {rf: no such file: *no_such_tones.txt}

test model-read-3 {garbled number fails} -body {
    rf::read_tones [case tones_garbled.txt] {-60 -50 -40}
} -returnCodes error -match glob -result {rf: *line 3 column out_2400 is not a finite number*}

test model-read-4 {output cut short fails} -body {
    rf::read_tones [case tones_cut.txt] {-60 -50 -40}
} -returnCodes error -match glob -result {rf: *line 4 has 4 fields, header has 6*}

test model-read-5 {nan fails} -body {
    rf::read_tones [case tones_nan.txt] {-60 -50 -40}
} -returnCodes error -match glob -result {rf: *column out_2400 is not a finite number*}

test model-read-6 {levels other than those asked for fail} -body {
    rf::read_tones [case tones_good.txt] {-60 -55 -40}
} -returnCodes error -match glob -result {rf: *row 1 is at -50.0 dBm, expected -55.0 dBm}

test model-read-7 {a missing row fails} -body {
    rf::read_tones [case tones_good.txt] {-60 -50 -40 -30}
} -returnCodes error -match glob -result {rf: *has 3 data rows, expected 4}

# Reading the wake-up table

test model-wake-read-1 {reads the delay to the first output after the rise} -body {
    set reading [rf::wake_delay [case wake_good.txt]]
    list [dict get $reading off_peak] [dict get $reading delay_ns]
} -match near -result {{0.0 0} {0.075 1e-12}}

test model-wake-read-2 {the largest output while off, first and last} -body {
    list [dict get [rf::wake_delay [case wake_leak_first.txt]] off_peak] \
        [dict get [rf::wake_delay [case wake_leak_last.txt]] off_peak]
} -match near -result {{3e-6 1e-18} {3e-6 1e-18}}

test model-wake-read-3 {a table that cannot show a wake-up fails} -body {
    lmap name {wake_never wake_no_rise wake_high wake_falls wake_half} {
        list [catch {rf::wake_delay [case $name.txt]} message] $message
    }
} -match glob -result {{1 {rf: *wake_never.txt: the output stays zero after en rises}}\
    {1 {rf: *wake_no_rise.txt: en never rises}}\
    {1 {rf: *wake_high.txt: en is high from the first row}}\
    {1 {rf: *wake_falls.txt: en falls again at 0.025 ns}}\
    {1 {rf: *wake_half.txt row 1 has en 0.5, not 0 or 1}}}

test model-wake-read-4 {a missing, garbled or cut table fails} -body {
    lmap name {no_such_wake wake_garbled wake_cut} {
        list [catch {rf::wake_delay [case $name.txt]} message] $message
    }
} -match glob -result {{1 {rf: no such file: *no_such_wake.txt}}\
    {1 {rf: *line 4 column vout is not a finite number*}}\
    {1 {rf: *line 4 has 2 fields, header has 3*}}}

# Intercept from tone amplitudes

# Amplitudes whose fundamental rises fund_slope dB per dB from level_0 + 20 dB
# and whose product rises im3_slope dB per dB from 3 * level_0 + 50 dB, so
# that the intercept at the first level is (20 - 50) / 2 - level_0 + level_0 = -15 dBm.
proc sweep {levels fund_slope im3_slope} {
    set start [lindex $levels 0]
    set fundamentals {}
    set products {}
    foreach level $levels {
        set rise [expr {$level - $start}]
        lappend fundamentals [expr {10.0 ** (($start + 20.0 + $fund_slope * $rise) / 20.0)}]
        lappend products [expr {10.0 ** ((3.0 * $start + 50.0 + $im3_slope * $rise) / 20.0)}]
    }
    list $fundamentals $products
}
set steps {-60 -50 -40 -30}

test model-iip3-1 {an ideal 3:1 sweep gives its intercept at every level} -body {
    lassign [sweep $steps 1.0 3.0] fundamentals products
    set result [rf::two_tone_iip3 $steps $fundamentals $products]
    list [dict get $result iip3_dbm] {*}[dict get $result levels]
} -match near -result {{-15.0 1e-9} {-60 0} {-50 0} {-40 0}}

test model-iip3-2 {least intercept when it lies at the lowest level} -body {
    lassign [sweep $steps 1.02 3.0] fundamentals products
    set result [rf::two_tone_iip3 $steps $fundamentals $products]
    list [dict get $result iip3_dbm] [dict get $result level_dbm]
} -match near -result {{-15.0 1e-9} {-60.0 0}}

test model-iip3-3 {least intercept when it lies at the highest counted level} -body {
    lassign [sweep $steps 0.98 3.0] fundamentals products
    set result [rf::two_tone_iip3 $steps $fundamentals $products]
    list [dict get $result iip3_dbm] [dict get $result level_dbm]
} -match near -result {{-15.2 1e-9} {-40.0 0}}

test model-iip3-4 {a compressed top and a product at its floor are left out} -body {
    set levels {-80 -70 -60 -50 -40 -30}
    lassign [sweep $levels 1.0 3.0] fundamentals products
    # the product at -80 dBm sits on a floor, and the fundamental at -30 dBm is 1 dB down
    lset products 0 [lindex $products 1]
    lset fundamentals end [expr {[lindex $fundamentals end] / 10.0 ** (1.0 / 20.0)}]
    set result [rf::two_tone_iip3 $levels $fundamentals $products]
    list {*}[dict get $result levels] [dict get $result iip3_dbm]
} -match near -result {{-60 0} {-50 0} {-15.0 1e-9}}

test model-iip3-5 {no 3:1 step fails} -body {
    lassign [sweep $steps 1.0 2.0] fundamentals products
    rf::two_tone_iip3 $steps $fundamentals $products
} -returnCodes error -match glob -result {rf: no level of the two-tone sweep shows a 3:1 slope*}

test model-iip3-6 {levels out of order fail} -body {
    lassign [sweep $steps 1.0 3.0] fundamentals products
    rf::two_tone_iip3 {-60 -40 -50 -30} $fundamentals $products
} -returnCodes error -match glob -result {rf: scale is not strictly increasing*}

test model-iip3-7 {nan at the first and at the last product fails} -body {
    lassign [sweep $steps 1.0 3.0] fundamentals products
    list [catch {rf::two_tone_iip3 $steps $fundamentals [lreplace $products 0 0 nan]} m1] $m1 \
        [catch {rf::two_tone_iip3 $steps $fundamentals [lreplace $products end end NaN]} m2] $m2
} -match glob -result {1 {rf: products element 0 is not a finite*} 1 {rf: products element 3 is not a finite*}}

test model-iip3-8 {unequal lengths and short sweeps fail} -body {
    lassign [sweep $steps 1.0 3.0] fundamentals products
    list [catch {rf::two_tone_iip3 $steps [lrange $fundamentals 1 end] $products} m1] $m1 \
        [catch {rf::two_tone_iip3 {-60 -50} {1 2} {1 2}} m2] $m2
} -match glob -result {1 {rf: scale has 4 points but values have 3} 1 {rf: two-tone sweep needs at least 3 levels, got 2}}

# Cubic fit residual

test model-fit-1 {an exact cubic has no residual} -body {
    set amplitudes {0.01 0.02 0.03 0.05}
    set fundamentals [lmap a $amplitudes {expr {5.0 * $a - 0.75 * 40.0 * $a ** 3}}]
    rf::fit_residual [rf::fit_cubic $amplitudes $fundamentals] $amplitudes $fundamentals
} -match near -result {{0.0 1e-12}}

test model-fit-2 {residual against a given fit, largest point wins} -body {
    rf::fit_residual {a1 10.0 a3 0.0} {0.1 0.2 0.3} {1.01 1.98 3.0}
} -match near -result {{0.01 1e-12}}

test model-fit-3 {residual with the largest point last} -body {
    rf::fit_residual {a1 10.0 a3 0.0} {0.1 0.2 0.3} {1.0 1.99 3.06}
} -match near -result {{0.02 1e-12}}

# Noise figure of the model

# F = 2 at a1 = 4 and 40 GHz: power = 16 * 1 * k * 290 * 50 * 20e9
test model-noise-1 {known added noise reads 3.01 dB} -body {
    set power [expr {16.0 * 1.380649e-23 * 290.0 * 50.0 * 20e9}]
    rf::model_noise_figure [list $power $power] 4.0 40e9
} -match near -result {{3.0103 1e-6}}

test model-noise-2 {negative, nan and empty powers fail} -body {
    list [catch {rf::model_noise_figure {1e-9 -1e-9} 4.0 40e9} m1] $m1 \
        [catch {rf::model_noise_figure {1e-9 nan} 4.0 40e9} m2] $m2 \
        [catch {rf::model_noise_figure {} 4.0 40e9} m3] $m3
} -match glob -result {1 {rf: output power must not be negative*} 1 {rf: output powers element 1 is not a finite*} 1 {rf: model noise figure of an empty list}}

test model-noise-3 {zero a1 fails} -body {
    rf::model_noise_figure {1e-9} 0 40e9
} -returnCodes error -match glob -result {rf: model noise figure needs a non-zero a1*}

file delete -force $work
cleanupTests
