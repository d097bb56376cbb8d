# Tests for measure/mixed.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. measure rf.tcl]
source [file join $here .. measure mixed.tcl]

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

# Flat list of the four entries of a two-port, as re im pairs
proc flat {s} {
    concat {*}[lindex $s 0 0] {*}[lindex $s 0 1] {*}[lindex $s 1 0] {*}[lindex $s 1 1]
}

proc within {values tol} {
    lmap value $values {list $value $tol}
}

# A three-port at 50 ohm, input on port 1, P on 2 and N on 3, worked by hand
#   S11 = 0.1 - 0.2j   S12 = 0.15 + 0.05j   S13 = -0.05 - 0.05j
#   S21 = 0.8 + 0.6j   S22 = 0.3 + 0.1j     S23 = 0.05
#   S31 = -0.4 - 0.2j  S32 = 0.05           S33 = 0.1 + 0.1j
# Mixed mode, the differential port at 100 ohm:
#   S1d = (S12 - S13) / sqrt 2 = (0.2 + 0.1j) / sqrt 2 = 0.141421 + 0.070711j
#   Sd1 = (S21 - S31) / sqrt 2 = (1.2 + 0.8j) / sqrt 2 = 0.848528 + 0.565685j
#   Sdd = (S22 - S23 - S32 + S33) / 2 = (0.3 + 0.2j) / 2 = 0.15 + 0.1j
#   S1d Sd1 = (0.16 + 0.28j) / 2 = 0.08 + 0.14j
#   S11 Sdd = 0.035 - 0.02j, delta = -0.045 - 0.16j, |delta| = 0.166208
#   K = (1 - 0.05 - 0.0325 + 0.027625) / (2 |0.08 + 0.14j|) = 0.945125 / 0.322490
#     = 2.930708
# Port 2 from 100 to 50 ohm: gamma = -1/3, t = 3 / (2 sqrt 2) = 1.060660,
# D = 1 - gamma Sdd = 1.05 + 0.033333j
#   S'dd = (Sdd + 1/3) / D = (0.483333 + 0.1j) / D = 0.462874 + 0.080544j
#   S'd1 = Sd1 / (t D) = 0.777246 + 0.483262j
#   S'1d = S1d / (t D) = 0.128870 + 0.059401j
#   S'11 = S11 - (1/3) S1d Sd1 / D = 0.073219 - 0.243594j
#   |delta| = 0.216050, and K stays 2.930708
# Without the renormalisation |delta| would read 0.166, and a factor of 2 in
# place of sqrt 2 would halve S'd1.
set three_port {{{0.1 -0.2} {0.15 0.05} {-0.05 -0.05}}
                {{0.8 0.6} {0.3 0.1} {0.05 0}}
                {{-0.4 -0.2} {0.05 0} {0.1 0.1}}}
set at_100 {0.1 -0.2 0.141421 0.070711 0.848528 0.565685 0.15 0.1}
set at_50 {0.073219 -0.243594 0.128870 0.059401 0.777246 0.483262 0.462874 0.080544}

test mixed-differential-1 {mixed-mode two-port of a hand-computed three-port} -body {
    flat [mixed::differential $three_port]
} -match near -result [within $at_100 1e-6]

test mixed-differential-2 {K and delta at 100 ohm} -body {
    lassign [mixed::differential $three_port] top bottom
    set r [rf::rollett {*}$top {*}$bottom]
    list [dict get $r k] [dict get $r delta]
} -match near -result {{2.930708 1e-6} {0.166208 1e-6}}

test mixed-renormalise-1 {the differential port renormalised to 50 ohm} -body {
    flat [mixed::renormalise [mixed::differential $three_port] {50 100} {50 50}]
} -match near -result [within $at_50 1e-6]

test mixed-renormalise-2 {K stays and delta moves with the reference} -body {
    lassign [mixed::renormalise [mixed::differential $three_port] {50 100} {50 50}] top bottom
    set r [rf::rollett {*}$top {*}$bottom]
    list [dict get $r k] [dict get $r delta]
} -match near -result {{2.930708 1e-6} {0.216050 1e-6}}

test mixed-renormalise-3 {renormalising back returns the original} -body {
    set there [mixed::renormalise [mixed::differential $three_port] {50 100} {50 50}]
    flat [mixed::renormalise $there {50 50} {50 100}]
} -match near -result [within $at_100 1e-6]

# S22 = -3 with gamma = -1/3 makes 1 - gamma S22 zero
test mixed-renormalise-4 {a singular renormalisation fails} -body {
    mixed::renormalise {{{0.1 0} {0.1 0}} {{1 0} {-3 0}}} {50 100} {50 50}
} -returnCodes error -match glob -result {mixed: renormalising port 2 from 100.0 to 50.0 ohm is singular*}

test mixed-renormalise-5 {bad references fail} -body {
    set s {{{0.1 0} {0.1 0}} {{1 0} {0.2 0}}}
    list [catch {mixed::renormalise $s {50 0} {50 50}} m1] $m1 \
        [catch {mixed::renormalise $s {50} {50 50}} m2] $m2 \
        [catch {mixed::renormalise $s {50 nan} {50 50}} m3] $m3
} -match glob -result {1 {mixed: old reference must be positive, got 0}\
    1 {mixed: old reference needs two port resistances, got "50"}\
    1 {rf: old reference is not a finite number*}}

test mixed-differential-3 {a two-port or a NaN element fails} -body {
    list [catch {mixed::differential {{{1 0} {0 0}} {{0 0} {1 0}}}} m1] $m1 \
        [catch {mixed::differential [lreplace $three_port 1 1 {{0.8 0.6} {nan 0.1} {0.05 0}}]} m2] $m2
} -match glob -result {1 {mixed: three-port needs 3 rows, got 2}\
    1 {rf: three-port element real part is not a finite number*}}

# Files in the benches' format, the second with P and N swapped
test mixed-table-1 {a three-port file at 50 ohm, ready for rf::stability} -body {
    set table [mixed::differential_table [rf::read_table [case threeport.txt] 2] 50]
    set first {}
    foreach name {s11 s12 s21 s22} {
        lappend first [lindex [dict get $table ${name}_re] 0] [lindex [dict get $table ${name}_im] 0]
    }
    set stability [rf::stability $table 1e9 2e9]
    concat $first [dict get $stability k_min] [dict get $stability delta_max]
} -match near -result [concat [within $at_50 1e-6] {{2.930708 1e-6} {0.216050 1e-6}}]

# Swapping P and N turns the sign of S'd1 and S'1d and keeps S'11, S'dd, K and delta.
test mixed-table-2 {the swapped copy} -body {
    set table [mixed::differential_table [rf::read_table [case threeport_swapped.txt] 2] 50]
    set first {}
    foreach name {s11 s12 s21 s22} {
        lappend first [lindex [dict get $table ${name}_re] 0] [lindex [dict get $table ${name}_im] 0]
    }
    set stability [rf::stability $table 1e9 2e9]
    concat $first [dict get $stability k_min] [dict get $stability delta_max]
} -match near -result [concat [within {0.073219 -0.243594 -0.128870 -0.059401
    -0.777246 -0.483262 0.462874 0.080544} 1e-6] {{2.930708 1e-6} {0.216050 1e-6}}]

test mixed-table-3 {a NaN in the file fails} -body {
    mixed::differential_table [rf::read_table [case threeport_nan.txt] 2]
} -returnCodes error -match glob -result {rf: *threeport_nan.txt line 3 column s32_im is not a finite number*}

test mixed-table-4 {a missing column fails} -body {
    mixed::differential_table [rf::read_table [case threeport_missing.txt] 2]
} -returnCodes error -match glob -result {rf: no column "s23_im"*}

# Common mode of the same three-port, the common port at 25 ohm:
#   S1c = (S12 + S13) / sqrt 2 = 0.1 / sqrt 2 = 0.070711
#   Sc1 = (S21 + S31) / sqrt 2 = (0.4 + 0.4j) / sqrt 2 = 0.282843 + 0.282843j
#   Scc = (S22 + S23 + S32 + S33) / 2 = (0.5 + 0.2j) / 2 = 0.25 + 0.1j
#   delta = S11 Scc - S1c Sc1 = (0.045 - 0.04j) - (0.02 + 0.02j) = 0.025 - 0.06j, |delta| = 0.065
#   K = (1 - 0.05 - 0.0725 + 0.004225) / (2 |0.02 + 0.02j|) = 0.881725 / 0.056569 = 15.586843
# Port 2 from 25 to 50 ohm: gamma = 1/3, t = 1.060660, D = 1 - Scc / 3 = 0.916667 - 0.033333j
#   S'11 = 0.106999 - 0.192473j, S'1c = 0.072631 + 0.002641j
#   S'c1 = 0.279960 + 0.301089j, S'cc = -0.094751 + 0.105645j
#   |delta| = 0.011634, and K stays 15.586843
# Swapping P and N leaves every common-mode term as it is.
set common_50 {0.106999 -0.192473 0.072631 0.002641 0.279960 0.301089 -0.094751 0.105645}

test mixed-common-1 {common-mode two-port of the hand-computed three-port} -body {
    flat [mixed::common $three_port]
} -match near -result [within {0.1 -0.2 0.070711 0 0.282843 0.282843 0.25 0.1} 1e-6]

foreach file {threeport.txt threeport_swapped.txt} {
    test mixed-common-table-$file {common mode at 50 ohm from a three-port file} -body {
        set table [mixed::common_table [rf::read_table [case $file] 2] 50]
        set first {}
        foreach name {s11 s12 s21 s22} {
            lappend first [lindex [dict get $table ${name}_re] 0] [lindex [dict get $table ${name}_im] 0]
        }
        set stability [rf::stability $table 1e9 2e9]
        concat $first [dict get $stability k_min] [dict get $stability delta_max]
    } -match near -result [concat [within $common_50 1e-6] {{15.586843 1e-6} {0.011634 1e-6}}]
}

cleanupTests
