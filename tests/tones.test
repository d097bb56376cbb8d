# tcltest cases of records/tones.tcl, the two-tone record's tone readers
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [info script]] .. records tones.tcl]

set pi [expr {acos(-1.0)}]

# samples of a sum of cosines {amplitude freq degrees}, 4 ps apart from an offset
proc tones_signal {parts {offset 1.12e-12} {count 25001}} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$offset + $i * 4e-12}]
        set v 0.0
        foreach part $parts {
            lassign $part amplitude freq degrees
            set v [expr {$v + $amplitude * cos(2 * $pi * $freq * $t + $degrees * $pi / 180)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test available-1 {0 dBm is 0.6325 V of EMF, both ways} -body {
    list [format %.4f [tones::emf 0]] [format %.6f [tones::available_dbm [tones::emf -37.5]]]
} -result {0.6325 -37.500000}

test load-1 {1 V peak in 500 ohm is 1 mW} -body {
    format %.6f [tones::load_dbm 1.0]
} -result 0.000000

test phasor-1 {amplitude and phase of a known tone beside a strong neighbour} -body {
    lassign [tones_signal {{3.0 2.44e9 30} {5.0 2.48e9 0}}] times values
    lassign [tones_signal {{1.0 2.44e9 0}}] times reference
    set phasor [tones::phasor $times $values 2.44e9 50e-9 75e-9]
    list [format %.4f [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]] \
        [format %.3f [tones::phase_deg $phasor [tones::phasor $times $reference 2.44e9 50e-9 75e-9]]]
} -result {3.0000 30.000}

test phasor-2 {phases in both orders, wrapped} -body {
    lassign [tones_signal {{1.0 2.44e9 170}}] times early
    lassign [tones_signal {{1.0 2.44e9 -170}}] times late
    set a [tones::phasor $times $early 2.44e9 50e-9 75e-9]
    set b [tones::phasor $times $late 2.44e9 50e-9 75e-9]
    list [format %.3f [tones::phase_deg $a $b]] [format %.3f [tones::phase_deg $b $a]]
} -result {-20.000 20.000}

test phasor-3 {a window of no whole number of periods fails} -body {
    lassign [tones_signal {{1.0 2.44e9 0}}] times values
    tones::phasor $times $values 2.44e9 50e-9 74e-9
} -returnCodes error -match glob -result {*not a whole number*}

test phasor-4 {a window beyond the samples fails} -body {
    lassign [tones_signal {{1.0 2.44e9 0}}] times values
    tones::phasor $times $values 2.44e9 80e-9 105e-9
} -returnCodes error -match glob -result {*not inside the samples*}

# A product 60 dB under a 10 mV fundamental at -40 dBm puts the intercept 30 dB
# above the level, whichever of the strong tones sits beside it.
test two-tone-1 {known product gives its intercept} -body {
    lassign [tones_signal {{10e-3 2.44e9 0} {10e-3 2.48e9 45} {10e-6 2.40e9 10} {20e-6 2.52e9 0}}] times values
    set reading [tones::two_tone $times $values 50e-9 75e-9 -40]
    list [format %.2f [dict get $reading iip3_dbm]] \
        [format %.2f [expr {[dict get $reading fund_dbm] - [dict get $reading im3_dbm]}]] \
        [format %.2f [expr {[dict get $reading im3_upper_dbm] - [dict get $reading im3_dbm]}]]
} -result {-10.00 60.00 6.02}

test two-tone-2 {the gain is the load voltage over half the EMF} -body {
    set emf [tones::emf -40]
    lassign [tones_signal [list [list [expr {$emf / 2 * 10}] 2.44e9 0]]] times values
    format %.3f [dict get [tones::two_tone $times $values 50e-9 75e-9 -40] gain_db]
} -result 20.000

test step-1 {a fixed step passes and counts no cut} -body {
    lassign [tones_signal {{1.0 2.44e9 0}}] times values
    tones::check_step $times 50e-9 100e-9 4e-12
} -result 0

test step-2 {a step that moves everywhere fails} -body {
    set times {}
    for {set i 0} {$i < 20000} {incr i} {
        lappend times [expr {$i * 4e-12 + ($i % 2) * 1e-12}]
    }
    tones::check_step $times 0 79e-9 4e-12
} -returnCodes error -match glob -result {*are not 4e-12 s*}

test step-3 {no samples in the window fails} -body {
    tones::check_step {0 4e-12 8e-12} 1e-9 2e-9 4e-12
} -returnCodes error -match glob -result {*no samples*}

cleanupTests
