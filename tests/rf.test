# Tests for measure/rf.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. measure rf.tcl]

# knownMiss runs only when given with -constraints
if {![info exists ::tcltest::testConstraints(knownMiss)]} {
    testConstraint knownMiss 0
}

# Match with tolerance. The expected result holds one {value tolerance} pair
# for each element of the actual result.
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

test rf-package-1 {package provides rf 1.0} -body {
    package present rf
} -result 1.0

# Finite numbers

test rf-finite-1 {plain numbers become doubles} -body {
    list [rf::finite 1.5] [rf::finite -2] [rf::finite 2.44e9] [rf::finite " 3 "]
} -result {1.5 -2.0 2440000000.0 3.0}

test rf-finite-2 {leading zeros are decimal, not octal} -body {
    rf::finite 010
} -result 10.0

foreach {n bad} {
    3 nan  4 NaN  5 -nan  6 inf  7 -Inf  8 Infinity  9 {}  10 abc
    11 1e999  12 0x10  13 {1 2}  14 1.5.2
} {
    test rf-finite-$n "rejects \"$bad\"" -body {
        rf::finite $bad gain
    } -returnCodes error -match glob -result "rf: gain is not a finite number*"
}

# Reading tables

test rf-read-1 {reads the ngspice wrdata format} -body {
    set t [rf::read_table [case good.txt] 3]
    list [dict keys $t] [rf::column $t frequency] [rf::column $t imag(g)]
} -result {{frequency real(g) imag(g) mag(g)}\
    {1000000000.0 1250000000.0 1500000000.0}\
    {-0.285938288 -0.34023116 -0.389741103}}

test rf-read-2 {row count is optional} -body {
    llength [rf::column [rf::read_table [case good.txt]] mag(g)]
} -result 3

test rf-read-3 {missing file fails} -body {
    rf::read_table [case no_such_file.txt]
} -returnCodes error -match glob -result {rf: no such file: *no_such_file.txt}

test rf-read-4 {empty file fails} -body {
    rf::read_table [case empty.txt]
} -returnCodes error -match glob -result {rf: file is empty: *}

test rf-read-5 {header only fails} -body {
    rf::read_table [case header_only.txt]
} -returnCodes error -match glob -result {rf: * has 0 data row(s), at least 2 needed}

test rf-read-6 {last row cut short fails} -body {
    rf::read_table [case cut_short.txt]
} -returnCodes error -match glob \
    -result {rf: *cut_short.txt line 4 has 3 fields, header has 4 (file cut short?)}

test rf-read-7 {nan in the file fails} -body {
    rf::read_table [case nan.txt]
} -returnCodes error -match glob \
    -result {rf: *nan.txt line 3 column real(g) is not a finite number: "nan"}

test rf-read-8 {inf in the file fails} -body {
    rf::read_table [case inf.txt]
} -returnCodes error -match glob \
    -result {rf: *inf.txt line 3 column mag(g) is not a finite number: "inf"}

test rf-read-9 {row count mismatch fails, above and below} -body {
    list [catch {rf::read_table [case good.txt] 4} m1] $m1 \
        [catch {rf::read_table [case good.txt] 2} m2] $m2
} -match glob -result {1 {rf: * has 3 data rows, expected 4}\
    1 {rf: * has 3 data rows, expected 2}}

test rf-read-10 {file without a header fails} -body {
    rf::read_table [case no_header.txt]
} -returnCodes error -match glob -result {rf: no header line in *}

test rf-read-11 {duplicate column names fail} -body {
    rf::read_table [case duplicate_names.txt]
} -returnCodes error -match glob -result {rf: duplicate column names in *}

test rf-read-11a {a scale written twice by wrdata of all reads once} -body {
    set table [rf::read_table [case repeated_scale.txt] 2]
    list [dict keys $table] [rf::column $table onoise_b]
} -result {{frequency onoise_a onoise_b} {2e-9 2.5e-9}}

test rf-read-11b {a repeated scale with another value fails} -body {
    rf::read_table [case repeated_scale_differs.txt]
} -returnCodes error -match glob -result {rf: * repeats its scale with another value}

test rf-read-12 {a single row fails} -body {
    rf::read_table [case one_row.txt]
} -returnCodes error -match glob -result {rf: * has 1 data row(s), at least 2 needed}

test rf-read-13 {a bad row count argument fails} -body {
    rf::read_table [case good.txt] three
} -returnCodes error -result {rf: row count must be a positive integer, got "three"}

test rf-column-1 {absent column names the available ones} -body {
    rf::column [rf::read_table [case good.txt]] s21
} -returnCodes error \
    -result {rf: no column "s21"; columns are: frequency real(g) imag(g) mag(g)}

# Band checks

test rf-band-1 {a covering sweep passes, edges within 1e-9} -body {
    rf::check_band {2.4e9 2.44e9 2.48e9} 2.4e9 2.48e9
    rf::check_band {2.4e9 2.44e9 2.48e9} [expr {2.4e9 * (1 - 1e-10)}] \
        [expr {2.48e9 * (1 + 1e-10)}]
    rf::check_band {2.3e9 2.44e9 2.6e9} 2.4e9 2.48e9
} -result {}

test rf-band-2 {sweep short of the top fails} -body {
    rf::check_band {2.4e9 2.44e9 2.47e9} 2.4e9 2.48e9
} -returnCodes error -match glob -result {rf: sweep * does not cover band *}

test rf-band-3 {sweep starting above the bottom fails} -body {
    rf::check_band {2.41e9 2.44e9 2.48e9} 2.4e9 2.48e9
} -returnCodes error -match glob -result {rf: sweep * does not cover band *}

test rf-band-4 {an edge off by more than the tolerance fails} -body {
    rf::check_band {2.4e9 2.44e9 2.48e9} 2.4e9 [expr {2.48e9 * (1 + 1e-8)}]
} -returnCodes error -match glob -result {rf: sweep * does not cover band *}

test rf-band-5 {a scale that is not strictly increasing fails} -body {
    list [catch {rf::check_band {1 3 2 4} 1 4} m1] $m1 \
        [catch {rf::check_band {1 2 2 4} 1 4} m2] $m2
} -match glob -result {1 {rf: scale is not strictly increasing*}\
    1 {rf: scale is not strictly increasing*}}

test rf-band-6 {nan in the scale fails} -body {
    rf::check_band {1 nan 4} 1 4
} -returnCodes error -match glob -result {rf: scale element 1 is not a finite*}

# Worst cases

test rf-worst-1 {min and max of ascending values} -body {
    list [rf::worst {1.0 2.5 3.0} min] [rf::worst {1.0 2.5 3.0} max]
} -result {1.0 3.0}

test rf-worst-2 {min and max of descending values} -body {
    list [rf::worst {3.0 2.5 1.0} min] [rf::worst {3.0 2.5 1.0} max]
} -result {1.0 3.0}

test rf-worst-3 {negative values, extreme in the middle} -body {
    list [rf::worst {-2 -7 -3} min] [rf::worst {-2 5 -3} max]
} -result {-7.0 5.0}

foreach {n values mode} {
    4 {nan 2 3} min   5 {nan 2 3} max   6 {1 2 nan} min   7 {1 2 nan} max
    8 {1 inf 2} max   9 {1 -inf 2} min  10 {1 2 Inf} min  11 {NaN 3 1} max
} {
    test rf-worst-$n "rejects $values for $mode" -body {
        rf::worst $values $mode
    } -returnCodes error -match glob -result {rf: values element * is not a finite*}
}

test rf-worst-12 {empty list fails} -body {
    rf::worst {} min
} -returnCodes error -result {rf: worst of an empty list}

test rf-worst-13 {bad mode fails} -body {
    rf::worst {1 2} mean
} -returnCodes error -result {rf: worst mode must be min or max, got "mean"}

set sweep {2.3e9 2.4e9 2.44e9 2.48e9 2.6e9}

test rf-bandworst-1 {only points inside the band count} -body {
    set v {0.0 5.0 3.0 4.0 9.0}
    list [rf::band_worst $::sweep $v 2.4e9 2.48e9 min] \
        [rf::band_worst $::sweep $v 2.4e9 2.48e9 max]
} -result {3.0 5.0}

test rf-bandworst-2 {band edges count, within tolerance} -body {
    set v {9.0 1.0 3.0 8.0 0.0}
    list [rf::band_worst $::sweep $v [expr {2.4e9 * (1 + 1e-10)}] 2.48e9 min] \
        [rf::band_worst $::sweep $v 2.4e9 [expr {2.48e9 * (1 - 1e-10)}] max]
} -result {1.0 8.0}

test rf-bandworst-3 {a sweep that does not cover the band fails} -body {
    rf::band_worst {2.4e9 2.44e9 2.46e9} {1 2 3} 2.4e9 2.48e9 min
} -returnCodes error -match glob -result {rf: sweep * does not cover band *}

test rf-bandworst-4 {nan outside the band still fails} -body {
    rf::band_worst $::sweep {nan 1 2 3 4} 2.4e9 2.48e9 max
} -returnCodes error -match glob -result {rf: values element 0 is not a finite*}

test rf-bandworst-5 {scale and values of different length fail} -body {
    rf::band_worst $::sweep {1 2 3 4} 2.4e9 2.48e9 max
} -returnCodes error -result {rf: scale has 5 points but values have 4}

test rf-bandworst-6 {a band between two points holds no point and fails} -body {
    rf::band_worst {2.3e9 2.6e9} {1 2} 2.4e9 2.48e9 max
} -returnCodes error -match glob -result {rf: no sweep point lies in band *}

# Interpolation

test rf-at-1 {linear interpolation, on points and between them} -body {
    set f {1.0 2.0 4.0}
    set v {10.0 20.0 0.0}
    list [rf::at $f $v 1.0] [rf::at $f $v 1.5] [rf::at $f $v 3.0] \
        [rf::at $f $v 4.0]
} -result {10.0 15.0 10.0 0.0}

test rf-at-2 {outside the scale fails, below and above} -body {
    list [catch {rf::at {1 2 4} {10 20 0} 0.5} m1] $m1 \
        [catch {rf::at {1 2 4} {10 20 0} 4.5} m2] $m2
} -match glob -result {1 {rf: 0.5 lies outside the scale*}\
    1 {rf: 4.5 lies outside the scale*}}

# Decibels

test rf-db-1 {db10 and db20} -body {
    list [rf::db10 100] [rf::db20 100] [rf::db10 0.5] [rf::db20 0.5]
} -match near -result {{20 1e-12} {40 1e-12} {-3.0103 1e-4} {-6.0206 1e-4}}

foreach {n proc x} {2 db10 0  3 db10 -1  4 db20 0  5 db20 -1e-3} {
    test rf-db-$n "$proc of $x fails" -body {
        rf::$proc $x
    } -returnCodes error -match glob -result "rf: $proc of a non-positive*"
}

test rf-db-6 {db of nan fails} -body {
    rf::db20 nan
} -returnCodes error -match glob -result {rf: db20 argument is not a finite*}

# Complex numbers

test rf-complex-1 {complex arithmetic} -body {
    set a [rf::complex 3 4]
    set b [rf::complex 1 -2]
    # Sum 4+2j, difference 2+6j
    # Product 3-6j+4j+8 = 11-2j
    # Quotient (3+4j)(1+2j)/5 = (3+6j+4j-8)/5 = -1+2j
    list [rf::cadd $a $b] [rf::csub $a $b] [rf::cmul $a $b] \
        [rf::cdiv $a $b] [rf::cabs $a]
} -result {{4.0 2.0} {2.0 6.0} {11.0 -2.0} {-1.0 2.0} 5.0}

test rf-complex-2 {division by zero fails} -body {
    rf::cdiv {1 1} {0 0}
} -returnCodes error -result {rf: complex division by zero}

test rf-complex-3 {nan parts fail} -body {
    rf::complex nan 1
} -returnCodes error -match glob -result {rf: real part is not a finite*}

# Stability

# An asymmetric two-port, worked by hand
#   S11 = 0.3 - 0.4j   |S11|^2 = 0.25
#   S12 = 0.05 + 0.05j
#   S21 = 2 + 1j
#   S22 = 0.6 - 0.2j   |S22|^2 = 0.40
#   S11*S22 = (0.18 - 0.08) + (-0.06 - 0.24)j = 0.10 - 0.30j
#   S12*S21 = (0.10 - 0.05) + (0.05 + 0.10)j  = 0.05 + 0.15j
#   delta   = 0.05 - 0.45j, |delta|^2 = 0.205, |delta| = 0.452769
#   |S12*S21| = sqrt(0.025) = 0.158114
#   K = (1 - 0.25 - 0.40 + 0.205) / (2 * 0.158114) = 0.555 / 0.316228
#     = 1.755064
# A sign error in delta (S11*S22 + S12*S21 = 0.15 - 0.15j) would give
# |delta| = 0.212132 and K = 1.24908 instead.
set s11 {0.3 -0.4}
set s12 {0.05 0.05}
set s21 {2.0 1.0}
set s22 {0.6 -0.2}

test rf-rollett-1 {K and delta of a hand-computed two-port} -body {
    set r [rf::rollett $s11 $s12 $s21 $s22]
    list [dict get $r k] [dict get $r delta]
} -match near -result {{1.755064 1e-6} {0.452769 1e-6}}

test rf-rollett-2 {the port-swapped copy gives the same K and delta} -body {
    set r [rf::rollett $s22 $s21 $s12 $s11]
    list [dict get $r k] [dict get $r delta]
} -match near -result {{1.755064 1e-6} {0.452769 1e-6}}

# S11 and S12 swapped, worked by hand
#   S12*S22 = (0.03 + 0.01) + (-0.01 + 0.03)j = 0.04 + 0.02j
#   S11*S21 = (0.6 + 0.4) + (0.3 - 0.8)j      = 1.0 - 0.5j
#   delta = -0.96 + 0.52j, |delta|^2 = 1.192, |delta| = 1.091788
#   |S11*S21| = sqrt(1.25) = 1.118034
#   K = (1 - 0.005 - 0.40 + 1.192) / 2.236068 = 0.799171
test rf-rollett-3 {misplaced S11 and S12 give a different answer} -body {
    set r [rf::rollett $s12 $s11 $s21 $s22]
    list [dict get $r k] [dict get $r delta]
} -match near -result {{0.799171 1e-6} {1.091788 1e-6}}

test rf-rollett-4 {zero S12*S21 fails} -body {
    rf::rollett $s11 {0 0} $s21 $s22
} -returnCodes error -result {rf: K is undefined when |S12*S21| is zero}

# cases/stability_sweep.txt holds the two-port above with S21 scaled by a
# real factor m. Then S12*S21 = m*(0.05 + 0.15j), |S12*S21| = 0.158114*|m|
# and delta = (0.10 - 0.05m) + (-0.30 - 0.15m)j.
#   f (Hz)   m    |delta|^2  |delta|    K = (0.35 + |delta|^2) / (0.316228 |m|)
#   2.30e9   3    0.565      0.751665   0.964495   out of band
#   2.40e9   1    0.205      0.452769   1.755064
#   2.44e9  -2    0.04       0.2        0.616644   least K in band
#   2.48e9   2    0.36       0.6        1.122601   greatest |delta| in band
#   2.60e9  -3    0.085      0.291548   0.458530   out of band
# The rows out of band hold a lower K and a greater |delta| than any in
# band, to catch a picker that ignores the band.
test rf-stability-1 {stability over a band read from a file} -body {
    set t [rf::read_table [case stability_sweep.txt] 5]
    set s [rf::stability $t 2.4e9 2.48e9]
    dict map {key v} $s {format %.6g $v}
} -result {k_min 0.616644 delta_max 0.6 f_k_min 2.44e+09 f_delta_max 2.48e+09}

test rf-stability-2 {the whole file as band} -body {
    set t [rf::read_table [case stability_sweep.txt] 5]
    set s [rf::stability $t 2.3e9 2.6e9]
    dict map {key v} $s {format %.6g $v}
} -result {k_min 0.45853 delta_max 0.751665 f_k_min 2.6e+09 f_delta_max 2.3e+09}

test rf-stability-3 {a band beyond the sweep fails} -body {
    rf::stability [rf::read_table [case stability_sweep.txt] 5] 2.4e9 2.7e9
} -returnCodes error -match glob -result {rf: sweep * does not cover band *}

test rf-stability-4 {a table without S-parameter columns fails} -body {
    rf::stability [rf::read_table [case good.txt]] 1e9 1.5e9
} -returnCodes error -match glob -result {rf: no column "s11_re"; columns are: *}

# Noise figure

# Densities 2e-9 and 1e-9 V/sqrt(Hz), so N_total/N_source = 4
#   16.85 C = 290 K:  F = 1 + 3 = 4, 10*log10(4) = 6.0206 dB
#   85 C = 358.15 K:  F = 1 + 3 * 358.15 / 290 = 4.705, 6.7256 dB
test rf-noise-1 {noise figure arithmetic} -body {
    list [rf::noise_figure 2e-9 1e-9 16.85] [rf::noise_figure 2e-9 1e-9 85]
} -match near -result {{6.0206 1e-4} {6.7256 1e-4}}

test rf-noise-2 {a noiseless circuit reads 0 dB} -body {
    rf::noise_figure 1e-9 1e-9 27
} -match near -result {{0.0 1e-12}}

test rf-noise-3 {bad densities fail} -body {
    list [catch {rf::noise_figure 1e-9 0 27} m1] $m1 \
        [catch {rf::noise_figure 0.5e-9 1e-9 27} m2] $m2 \
        [catch {rf::noise_figure nan 1e-9 27} m3] $m3
} -match glob -result {1 {rf: source noise density must be positive*}\
    1 {rf: total noise density * is below the source's own *}\
    1 {rf: total noise density is not a finite number*}}

# Noise figures of cases/pad_6db.sp run at temp_c
proc pad_noise_figures {temp_c} {
    set dir [makeDirectory pad_[string map {. _ - m} $temp_c]]
    set chan [open [case pad_6db.sp] r]
    set deck [read $chan]
    close $chan
    set n [regsub -line -all {^\.temp\s.*$} $deck ".temp $temp_c" deck]
    if {$n != 1} {
        error "pad deck has $n .temp lines, expected 1"
    }
    set chan [open [file join $dir pad_6db.sp] w]
    puts -nonewline $chan $deck
    close $chan
    set old [pwd]
    cd $dir
    try {
        exec ngspice -b pad_6db.sp 2>@1
    } finally {
        cd $old
    }
    set table [rf::read_table [file join $dir pad_noise.txt] 3]
    rf::check_band [rf::column $table frequency] 2.4e9 2.48e9
    set nf {}
    foreach total [rf::column $table onoise_spectrum] \
            source [rf::column $table onoise_rs] {
        lappend nf [rf::noise_figure $total $source $temp_c]
    }
    return $nf
}

# A matched pad of loss L at T kelvin has F = 1 + (L - 1) * T / 290.
#   L = 3.981 (6 dB), 290 K:    F = 3.981, 6.00 dB
#   L = 3.981, 85 C = 358.15 K: F = 1 + 2.981 * 1.235 = 4.682, 6.70 dB
test rf-noise-4 {ngspice 6 dB pad at 290 K reads 6.0 dB} -body {
    pad_noise_figures 16.85
} -match near -result {{6.0 0.1} {6.0 0.1} {6.0 0.1}}

test rf-noise-5 {ngspice 6 dB pad at 85 C reads 6.73 dB} -body {
    pad_noise_figures 85
} -match near -result {{6.73 0.1} {6.73 0.1} {6.73 0.1}}

# Third-order intercept

# y = a1*x + a3*x^3 with a1 = 5 and a3 = -40 (compressive)
#   A^2 = (4/3) * 5 / 40 = 0.166667 V^2
#   P = A^2 / (2 * 50) = 1.666667 mW, 10*log10(1.666667) = 2.2185 dBm
proc cubic_fundamentals {a1 a3 amplitudes} {
    set out {}
    foreach a $amplitudes {
        lappend out [expr {$a1 * $a + 0.75 * $a3 * $a * $a * $a}]
    }
    return $out
}
set amps {0.001 0.002 0.005 0.01 0.02 0.05 0.1}

test rf-iip3-1 {fit recovers a known cubic} -body {
    set fit [rf::fit_cubic $::amps [cubic_fundamentals 5.0 -40.0 $::amps]]
    list [dict get $fit a1] [dict get $fit a3]
} -match near -result {{5.0 1e-9} {-40.0 1e-6}}

test rf-iip3-2 {IIP3 of the fitted cubic within 0.1 dB} -body {
    set fit [rf::fit_cubic $::amps [cubic_fundamentals 5.0 -40.0 $::amps]]
    rf::iip3_dbm [dict get $fit a1] [dict get $fit a3]
} -match near -result {{2.2185 0.1}}

test rf-iip3-3 {expansive a3 has the same intercept} -body {
    set fit [rf::fit_cubic $::amps [cubic_fundamentals 5.0 40.0 $::amps]]
    list [dict get $fit a3] [rf::iip3_dbm [dict get $fit a1] [dict get $fit a3]]
} -match near -result {{40.0 1e-6} {2.2185 0.1}}

# Millivolt amplitudes with a1 = 10 and a3 = -2e4
#   A^2 = (4/3) * 10 / 2e4 = 6.66667e-4 V^2
#   P = 6.66667e-4 / 100 = 6.66667e-6 W = 6.66667e-3 mW, -21.7609 dBm
test rf-iip3-4 {fit at millivolt amplitudes} -body {
    set amps {1e-4 2e-4 5e-4 1e-3 2e-3 5e-3}
    set fit [rf::fit_cubic $amps [cubic_fundamentals 10.0 -2e4 $amps]]
    list [dict get $fit a1] [dict get $fit a3] \
        [rf::iip3_dbm [dict get $fit a1] [dict get $fit a3]]
} -match near -result {{10.0 1e-9} {-2e4 1e-3} {-21.7609 0.1}}

test rf-iip3-5 {port resistance: 100 ohm halves the power} -body {
    rf::iip3_dbm 5.0 -40.0 100
} -match near -result {{-0.7918 1e-3}}

test rf-iip3-6 {a3 of zero fails} -body {
    rf::iip3_dbm 5.0 0
} -returnCodes error -result {rf: a3 is zero, there is no third-order intercept}

test rf-iip3-7 {fit needs 3 points} -body {
    rf::fit_cubic {0.01 0.02} {0.05 0.1}
} -returnCodes error -result {rf: cubic fit needs at least 3 points, got 2}

test rf-iip3-8 {fit rejects repeated, non-positive and nan input} -body {
    list [catch {rf::fit_cubic {0.01 0.02 0.02} {1 2 2}} m1] $m1 \
        [catch {rf::fit_cubic {0 0.01 0.02} {0 1 2}} m2] $m2 \
        [catch {rf::fit_cubic {0.01 0.02 0.03} {1 nan 2}} m3] $m3
} -match glob -result {1 {rf: amplitudes must be distinct*}\
    1 {rf: amplitudes must be positive*}\
    1 {rf: fundamentals element 1 is not a finite*}}

# Transient tones

set f0 2.44e9
set period [expr {1.0 / $f0}]
set omega [expr {2.0 * acos(-1.0) * $f0}]

# Uneven time grid, steps 0.3 to 1.7 of nominal
proc tone_grid {stop steps} {
    set times {0.0}
    for {set k 1} {$k < $steps} {incr k} {
        lappend times [expr {$stop * ($k + 0.35 * sin(2.39996 * $k)) / $steps}]
    }
    lappend times $stop
    return $times
}

# Samples of an expression in t
proc waveform {times body} {
    set lambda [list t [list expr $body]]
    set values {}
    foreach t $times {
        lappend values [apply $lambda $t]
    }
    return $values
}

# Sixteen periods at 50 samples per period, read over ten of them
set grid [tone_grid [expr {16 * $period}] 800]
set from [expr {2.3 * $period}]
set to [expr {12.3 * $period}]

test rf-fundamental-1 {tone with offset and drift on an uneven grid} -body {
    set drift [expr {0.0005 * 0.25 / $::period}]
    set v [waveform $::grid "0.8 + $drift * \$t + 0.25 * sin($::omega * \$t + 0.7)"]
    rf::fundamental $::grid $v $::f0 $::from $::to
} -match near -result {{0.25 2.5e-4}}

test rf-fundamental-2 {a cosine and a sine read the same} -body {
    set c [waveform $::grid "0.25 * cos($::omega * \$t)"]
    set s [waveform $::grid "0.25 * sin($::omega * \$t)"]
    set a [rf::fundamental $::grid $c $::f0 $::from $::to]
    set b [rf::fundamental $::grid $s $::f0 $::from $::to]
    list $a $b [expr {$a - $b}]
} -match near -result {{0.25 2.5e-4} {0.25 2.5e-4} {0.0 2.5e-5}}

test rf-fundamental-3 {a second harmonic does not disturb the reading} -body {
    set v [waveform $::grid \
        "0.25 * sin($::omega * \$t) + 0.2 * cos(2.0 * $::omega * \$t + 0.3)"]
    rf::fundamental $::grid $v $::f0 $::from $::to
} -match near -result {{0.25 2.5e-4}}

# Amplitude 1 up to 5 periods and 3 after, so six periods from 2 read
# (3 * 1 + 3 * 3) / 6 = 2
test rf-fundamental-4 {only the window counts, edges included} -body {
    set v [waveform $::grid \
        "(\$t < 5.0 * $::period ? 1.0 : 3.0) * sin($::omega * \$t)"]
    list [rf::fundamental $::grid $v $::f0 0.0 [expr {5.0 * $::period}]] \
        [rf::fundamental $::grid $v $::f0 [expr {5.0 * $::period}] \
            [expr {10.0 * $::period}]] \
        [rf::fundamental $::grid $v $::f0 [expr {2.0 * $::period}] \
            [expr {8.0 * $::period}]]
} -match near -result {{1.0 1e-3} {3.0 3e-3} {2.0 2e-3}}

test rf-fundamental-5 {a window of 2.5 periods fails} -body {
    set v [waveform $::grid "sin($::omega * \$t)"]
    rf::fundamental $::grid $v $::f0 $::from [expr {$::from + 2.5 * $::period}]
} -returnCodes error -match glob -result {rf: window * holds 2.5 periods, not a whole number}

test rf-fundamental-6 {a window outside the samples fails, at either end} -body {
    set v [waveform $::grid "sin($::omega * \$t)"]
    list [catch {rf::fundamental $::grid $v $::f0 [expr {-1.0 * $::period}] \
            [expr {2.0 * $::period}]} m1] $m1 \
        [catch {rf::fundamental $::grid $v $::f0 [expr {14.0 * $::period}] \
            [expr {17.0 * $::period}]} m2] $m2
} -match glob -result {1 {rf: window * is not inside the samples *}\
    1 {rf: window * is not inside the samples *}}

test rf-fundamental-7 {nan at the first and at the last sample fails} -body {
    set v [waveform $::grid "sin($::omega * \$t)"]
    list [catch {rf::fundamental $::grid [lreplace $v 0 0 nan] $::f0 \
            $::from $::to} m1] $m1 \
        [catch {rf::fundamental $::grid [lreplace $v end end NaN] $::f0 \
            $::from $::to} m2] $m2
} -match glob -result {1 {rf: values element 0 is not a finite number*}\
    1 {rf: values element 800 is not a finite number*}}

test rf-fundamental-8 {less than one period fails} -body {
    set v [waveform $::grid "sin($::omega * \$t)"]
    rf::fundamental $::grid $v $::f0 $::from [expr {$::from + 0.5 * $::period}]
} -returnCodes error -match glob \
    -result {rf: window * holds 0.5 periods, at least one whole period needed}

test rf-fundamental-9 {fewer than 8 samples per period fail} -body {
    set coarse [tone_grid [expr {16 * $::period}] 112]
    set v [waveform $coarse "sin($::omega * \$t)"]
    rf::fundamental $coarse $v $::f0 $::from $::to
} -returnCodes error -match glob \
    -result {rf: window * holds * samples over 10 periods, at least 8 per period needed}

test rf-fundamental-10 {bad scales, lengths and frequencies fail} -body {
    set v [waveform $::grid "sin($::omega * \$t)"]
    set swapped [lreplace $::grid 100 101 [lindex $::grid 101] [lindex $::grid 100]]
    list [catch {rf::fundamental $swapped $v $::f0 $::from $::to} m1] $m1 \
        [catch {rf::fundamental $::grid [lrange $v 1 end] $::f0 \
            $::from $::to} m2] $m2 \
        [catch {rf::fundamental [lreplace $::grid 0 0 nan] $v $::f0 \
            $::from $::to} m3] $m3 \
        [catch {rf::fundamental $::grid $v 0 $::from $::to} m4] $m4 \
        [catch {rf::fundamental $::grid $v $::f0 inf $::to} m5] $m5
} -match glob -result {1 {rf: scale is not strictly increasing at point 101*}\
    1 {rf: scale has 801 points but values have 800}\
    1 {rf: scale element 0 is not a finite number*}\
    1 {rf: tone frequency must be positive, got 0.0}\
    1 {rf: window start is not a finite number*}}

# At 16 samples per period an offset of 0.8 makes the edge values matter.
# Taking the nearest sample instead of interpolating is off by up to 1.4 %.
test rf-fundamental-11 {edges between samples of a coarse grid} -body {
    set coarse [tone_grid [expr {4 * $::period}] 64]
    set v [waveform $coarse "0.8 + 0.25 * sin($::omega * \$t)"]
    lmap offset {0.37 0.61 1.13} {
        rf::fundamental $coarse $v $::f0 [expr {$offset * $::period}] \
            [expr {($offset + 2.0) * $::period}]
    }
} -match near -result {{0.25 5e-4} {0.25 5e-4} {0.25 5e-4}}

# Phasors

test rf-phasor-1 {a tone's amplitude and phase, with offset, on an uneven grid} -body {
    set v [waveform $::grid "0.8 + 0.25 * cos($::omega * \$t + 30.0 * acos(-1.0) / 180.0)"]
    lassign [rf::phasor $::grid $v $::f0 $::from $::to] re im
    list $re $im [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
} -match near -result {{0.216506 2.5e-4} {0.125 2.5e-4} {30.0 0.05}}

test rf-phasor-2 {a steady tone reads alike in any window} -body {
    set v [waveform $::grid "0.25 * sin($::omega * \$t)"]
    set first [rf::phasor $::grid $v $::f0 $::from $::to]
    set second [rf::phasor $::grid $v $::f0 [expr {3.7 * $::period}] [expr {7.7 * $::period}]]
    list {*}$first {*}$second
} -match near -result {{0.0 2.5e-4} {-0.25 2.5e-4} {0.0 2.5e-4} {-0.25 2.5e-4}}

test rf-phasor-3 {the amplitude of the phasor is the fundamental} -body {
    set v [waveform $::grid "0.25 * sin($::omega * \$t + 1.1) + 0.1 * cos(3.0 * $::omega * \$t)"]
    expr {[rf::cabs [rf::phasor $::grid $v $::f0 $::from $::to]]
        - [rf::fundamental $::grid $v $::f0 $::from $::to]}
} -match near -result {{0.0 1e-15}}

test rf-phasor-4 {garbled input fails} -body {
    set v [waveform $::grid "sin($::omega * \$t)"]
    list [catch {rf::phasor $::grid [lreplace $v 5 5 nan] $::f0 $::from $::to} m1] $m1 \
        [catch {rf::phasor $::grid [lreplace $v 5 5 volts] $::f0 $::from $::to} m2] $m2 \
        [catch {rf::phasor $::grid [lrange $v 1 end] $::f0 $::from $::to} m3] $m3 \
        [catch {rf::phasor $::grid $v $::f0 $::from [expr {$::from + 2.5 * $::period}]} m4] $m4
} -match glob -result {1 {rf: values element 5 is not a finite number*}\
    1 {rf: values element 5 is not a finite number*}\
    1 {rf: scale has 801 points but values have 800}\
    1 {rf: window * holds 2.5 periods, not a whole number}}

# Cubic with phase

# a1 = 5 at 40 degrees and a3 = -200 - j 300 in a1's frame, so that
# |a3| = 360.555, A^2 = (4/3) * 5 / 360.555 = 0.01849 V^2 and
# IIP3 = 10 * log10(0.01849 / 100 / 1e-3) = -7.3306 dBm. The in-phase part
# alone would give -4.7712 dBm.
set ampm_amplitudes {0.002 0.003 0.005 0.007 0.01 0.014}
proc ampm_phasors {a1 degrees a3 b3 amplitudes} {
    set turn [expr {$degrees * acos(-1.0) / 180.0}]
    set frame [list [expr {cos($turn)}] [expr {sin($turn)}]]
    lmap a $amplitudes {
        rf::cmul $frame [list [expr {($a1 + 0.75 * $a3 * $a * $a) * $a}] [expr {0.75 * $b3 * $a * $a * $a}]]
    }
}

test rf-ampm-1 {a known cubic with a quadrature term is recovered} -body {
    set fit [rf::fit_cubic_complex $::ampm_amplitudes [ampm_phasors 5.0 40.0 -200.0 -300.0 $::ampm_amplitudes]]
    list [dict get $fit a1] [dict get $fit a1_deg] [dict get $fit a3] [dict get $fit b3] \
        [rf::iip3_dbm [dict get $fit a1] [expr {hypot([dict get $fit a3], [dict get $fit b3])}]]
} -match near -result {{5.0 1e-9} {40.0 1e-9} {-200.0 1e-6} {-300.0 1e-6} {-7.3306 1e-3}}

test rf-ampm-2 {read from waveforms, the intercept lands within 0.1 dB} -body {
    # output cos(wt + phase) against a source sin(wt), both through rf::phasor
    set phasors [ampm_phasors 5.0 40.0 -200.0 -300.0 $::ampm_amplitudes]
    set source [rf::phasor $::grid [waveform $::grid "sin($::omega * \$t)"] $::f0 $::from $::to]
    set turn [rf::cdiv {0.0 -1.0} $source]
    set read {}
    foreach a $::ampm_amplitudes phasor $phasors {
        lassign $phasor re im
        set v [waveform $::grid "$re * sin($::omega * \$t + acos(0.0)) + $im * sin($::omega * \$t + 2.0 * acos(0.0))"]
        lappend read [rf::cmul [rf::phasor $::grid $v $::f0 $::from $::to] $turn]
    }
    set fit [rf::fit_cubic_complex $::ampm_amplitudes $read]
    rf::iip3_dbm [dict get $fit a1] [expr {hypot([dict get $fit a3], [dict get $fit b3])}]
} -match near -result {{-7.3306 0.1}}

test rf-ampm-3 {a sweep with no phase gives fit_cubic's a1 and a3 and no b3} -body {
    set fundamentals [cubic_fundamentals 5.0 -40.0 $::amps]
    set real [rf::fit_cubic $::amps $fundamentals]
    set fit [rf::fit_cubic_complex $::amps [lmap y $fundamentals {list $y 0.0}]]
    list [expr {[dict get $fit a1] - [dict get $real a1]}] [expr {[dict get $fit a3] - [dict get $real a3]}] \
        [dict get $fit b3] [dict get $fit a1_deg]
} -match near -result {{0.0 1e-12} {0.0 1e-9} {0.0 1e-12} {0.0 1e-12}}

test rf-ampm-4 {a term ahead of a1 and one behind it, in both orders} -body {
    set ahead [rf::fit_cubic_complex $::ampm_amplitudes [ampm_phasors 5.0 -120.0 -100.0 250.0 $::ampm_amplitudes]]
    set behind [rf::fit_cubic_complex $::ampm_amplitudes [ampm_phasors 5.0 -120.0 -100.0 -250.0 $::ampm_amplitudes]]
    list [dict get $ahead b3] [dict get $behind b3] [dict get $ahead a3] [dict get $behind a3]
} -match near -result {{250.0 1e-6} {-250.0 1e-6} {-100.0 1e-6} {-100.0 1e-6}}

test rf-ampm-5 {garbled and missing input fails} -body {
    set good [ampm_phasors 5.0 40.0 -200.0 -300.0 {0.01 0.02 0.03}]
    list [catch {rf::fit_cubic_complex {0.01 x 0.03} $good} m1] $m1 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03} [lreplace $good 1 1 {0.1 nan}]} m2] $m2 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03} [lreplace $good 2 2 {0.1 volts}]} m3] $m3 \
        [catch {rf::fit_cubic_complex {0.01 0.02} [lrange $good 0 1]} m4] $m4 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03 0.04} $good} m5] $m5 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.02} $good} m6] $m6 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03} [lreplace $good 0 0 {0.1 0.2 0.3}]} m7] $m7 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03} [lreplace $good 0 0 {}]} m8] $m8 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03} {{0 0} {0 0} {0 0}}} m9] $m9
} -match glob -result {1 {rf: amplitudes element 1 is not a finite number*}\
    1 {rf: phasor 1 imaginary part is not a finite number*}\
    1 {rf: phasor 2 imaginary part is not a finite number*}\
    1 {rf: cubic fit needs at least 3 points, got 2}\
    1 {rf: scale has 4 points but values have 3}\
    1 {rf: amplitudes must be distinct*}\
    1 {rf: phasor 0 must be a list {re im}*}\
    1 {rf: phasor 0 must be a list {re im}*}\
    1 {rf: the fitted a1 is zero, a3 has no frame}}

test rf-ampm-6 {an exact complex cubic has no residual} -body {
    set phasors [ampm_phasors 5.0 40.0 -200.0 -300.0 $::ampm_amplitudes]
    rf::fit_residual_complex [rf::fit_cubic_complex $::ampm_amplitudes $phasors] $::ampm_amplitudes $phasors
} -match near -result {{0.0 1e-12}}

# Against a1 = 10 at 0 degrees and no cubic, one point off by 1 % and
# another by 3 %, the larger first and then last
test rf-ampm-7 {residual, largest point first} -body {
    rf::fit_residual_complex {a1 10.0 a1_deg 0.0 a3 0.0 b3 0.0} {0.1 0.2 0.3} {{1.0 0.03} {2.0 0.02} {3.0 0.0}}
} -match near -result {{0.03 1e-12}}

test rf-ampm-8 {residual, largest point last} -body {
    rf::fit_residual_complex {a1 10.0 a1_deg 0.0 a3 0.0 b3 0.0} {0.1 0.2 0.3} {{1.0 0.01} {2.0 0.0} {3.09 0.0}}
} -match near -result {{0.03 1e-12}}

test rf-ampm-9 {residual against a turned a1} -body {
    rf::fit_residual_complex {a1 10.0 a1_deg 90.0 a3 0.0 b3 0.0} {0.1 0.2} {{0.0 1.0} {0.0 2.04}}
} -match near -result {{0.02 1e-12}}

test rf-ampm-10 {residual of a fit without b3, or of garbled phasors, fails} -body {
    list [catch {rf::fit_residual_complex {a1 10.0 a1_deg 0.0 a3 0.0} {0.1 0.2} {{1 0} {2 0}}} m1] $m1 \
        [catch {rf::fit_residual_complex {a1 10.0 a1_deg 0.0 a3 0.0 b3 0.0} {0.1 0.2} {{1 0} {2 nan}}} m2] $m2 \
        [catch {rf::fit_residual_complex {a1 10.0 a1_deg 0.0 a3 0.0 b3 0.0} {0.1 0.2 0.3} {{1 0} {2 0}}} m3] $m3
} -match glob -result {1 {rf: the fit has no b3}\
    1 {rf: phasor 1 imaginary part is not a finite number*}\
    1 {rf: scale has 3 points but values have 2}}

# The same cubic with a fifth-order term of -4e5 + j 2e5 in a1's frame, which
# pulls a cubic fitted alone 0.25 dB low
test rf-ampm-11 {a fifth-order term is fitted apart from the cubic} -body {
    set phasors {}
    foreach a $::ampm_amplitudes phasor [ampm_phasors 5.0 40.0 -200.0 -300.0 $::ampm_amplitudes] {
        set fifth [rf::cmul {0.766044443 0.642787610} [list [expr {0.625 * -4e5 * $a ** 5}] [expr {0.625 * 2e5 * $a ** 5}]]]
        lappend phasors [rf::cadd $phasor $fifth]
    }
    set fit [rf::fit_cubic_complex $::ampm_amplitudes $phasors 1]
    set cubic [rf::fit_cubic_complex $::ampm_amplitudes $phasors]
    list [dict get $fit a1] [dict get $fit a3] [dict get $fit b3] [dict get $fit a5] [dict get $fit b5] \
        [rf::iip3_dbm [dict get $fit a1] [expr {hypot([dict get $fit a3], [dict get $fit b3])}]] \
        [rf::iip3_dbm [dict get $cubic a1] [expr {hypot([dict get $cubic a3], [dict get $cubic b3])}]] \
        [rf::fit_residual_complex $fit $::ampm_amplitudes $phasors]
} -match near -result {{5.0 1e-6} {-200.0 0.01} {-300.0 0.01} {-4e5 50} {2e5 50} {-7.3306 1e-3} {-7.5817 1e-3} {0.0 1e-9}}

test rf-ampm-12 {a fifth-order fit needs 4 points and a flag of 0 or 1} -body {
    set good [ampm_phasors 5.0 40.0 -200.0 -300.0 {0.01 0.02 0.03}]
    list [catch {rf::fit_cubic_complex {0.01 0.02 0.03} $good 1} m1] $m1 \
        [catch {rf::fit_cubic_complex {0.01 0.02 0.03} $good yes} m2] $m2
} -match glob -result {1 {rf: cubic fit needs at least 4 points, got 3}\
    1 {rf: fifth must be 0 or 1, got "yes"}}

test rf-ampm-13 {residual of a fit with a5 but no b5 fails} -body {
    rf::fit_residual_complex {a1 10.0 a1_deg 0.0 a3 0.0 b3 0.0 a5 1.0} {0.1 0.2} {{1 0} {2 0}}
} -returnCodes error -result {rf: the fit has no b5}

# Settling after an event at 2.7 periods, with 70 periods after it at 40
# samples per period and tau = 5.3 periods. An envelope
# A_f * (1 + 0.5 * exp(-(t - t_event) / tau)) is within 0.1 dB after
# tau * ln(0.5 / (10^(0.1/20) - 1)) = 3.765 tau = 19.96 periods.
set event [expr {2.7 * $period}]
set end [expr {$event + 70.0 * $period}]
set tau [expr {5.3 * $period}]
set long_grid [tone_grid $end [expr {73 * 40}]]
set expected [expr {$tau * log(0.5 / (10.0 ** (0.1 / 20.0) - 1.0))}]

# Envelope starting at A_f * (1 + sign * 0.5) at the event
proc decaying_tone {times sign tau} {
    waveform $times "0.2 * (\$t < $::event ? 1.0 + $sign * 0.5
        : 1.0 + $sign * 0.5 * exp(-(\$t - $::event) / $tau))
        * sin($::omega * \$t + 0.4)"
}

test rf-settle-1 {an envelope decaying from above settles at 3.77 tau} -body {
    set v [decaying_tone $::long_grid 1 $::tau]
    rf::settle $::long_grid $v $::f0 $::event $::end 0.1
} -match near -result [list [list $expected $period]]

test rf-settle-2 {an envelope rising from below settles at the same time} -body {
    set v [decaying_tone $::long_grid -1 $::tau]
    rf::settle $::long_grid $v $::f0 $::event $::end 0.1
} -match near -result [list [list $expected $period]]

# Amplitude 2 for exactly 7 periods after the event and 1 after. The sine
# crosses zero at the step, and the result is exactly 7 periods.
test rf-settle-3 {a step settles at the end of its last window} -body {
    set v [waveform $::long_grid "(\$t < $::event + 7.0 * $::period ? 2.0 : 1.0)
        * sin($::omega * (\$t - $::event))"]
    rf::settle $::long_grid $v $::f0 $::event $::end 0.1
} -match near -result [list [list [expr {7.0 * $period}] [expr {1e-3 * $period}]]]

test rf-settle-4 {a steady tone settles at once} -body {
    set v [waveform $::long_grid "0.2 * sin($::omega * \$t)"]
    rf::settle $::long_grid $v $::f0 $::event $::end 0.1
} -result 0.0

test rf-settle-5 {a tone still moving at the end fails} -body {
    set early_end [expr {$::event + 30.0 * $::period}]
    set v [decaying_tone $::long_grid 1 [expr {20.0 * $::period}]]
    rf::settle $::long_grid $v $::f0 $::event $early_end 0.1
} -returnCodes error -match glob -result {rf: tone has not settled to within 0.1 dB by *}

test rf-settle-6 {an end less than 10 periods after the event fails} -body {
    set v [decaying_tone $::long_grid 1 $::tau]
    rf::settle $::long_grid $v $::f0 $::event \
        [expr {$::event + 9.5 * $::period}] 0.1
} -returnCodes error -match glob -result {rf: end time * is less than 10 periods after the event *}

test rf-settle-7 {bad inputs fail} -body {
    set v [decaying_tone $::long_grid 1 $::tau]
    list [catch {rf::settle $::long_grid [lreplace $v end end nan] $::f0 \
            $::event $::end 0.1} m1] $m1 \
        [catch {rf::settle $::long_grid $v $::f0 $::event $::end 0} m2] $m2 \
        [catch {rf::settle $::long_grid [lrange $v 1 end] $::f0 \
            $::event $::end 0.1} m3] $m3 \
        [catch {rf::settle $::long_grid $v $::f0 $::event \
            [expr {$::end + $::period}] 0.1} m4] $m4
} -match glob -result {1 {rf: values element * is not a finite number*}\
    1 {rf: settling tolerance must be positive, got 0.0 dB}\
    1 {rf: scale has * points but values have *}\
    1 {rf: window * is not inside the samples *}}

# Emitting figures

test rf-emit-1 {emit prints name = value} -body {
    rf::emit lna.nf_db 1.23456789
    rf::emit lna.gain_db 18
    rf::emit lna.k_min 2.5e-7
} -output "lna.nf_db = 1.23457\nlna.gain_db = 18\nlna.k_min = 2.5e-07\n"

test rf-emit-2 {emit of nan fails and prints nothing} -body {
    rf::emit lna.nf_db nan
} -returnCodes error -output {} -match glob \
    -result {rf: lna.nf_db is not a finite number*}

test rf-emit-3 {emit of a bad name fails} -body {
    rf::emit {nf db} 1.0
} -returnCodes error -match glob -result {rf: figure name must be one word*}

# Window mean

test rf-mean-1 {a constant reads itself} -body {
    format %.9f [rf::mean {0 1e-9 3e-9 4e-9} {2.5 2.5 2.5 2.5} 0.5e-9 3.5e-9]
} -result 2.500000000

test rf-mean-2 {a ramp on an uneven grid reads its midpoint, edges interpolated} -body {
    # v = 2t/1ns, so the mean over 0.5 to 3.5 ns is 4.0
    set times {0 1e-9 1.5e-9 3e-9 4e-9}
    set values [lmap t $times {expr {2.0 * $t / 1e-9}}]
    format %.9f [rf::mean $times $values 0.5e-9 3.5e-9]
} -result 4.000000000

test rf-mean-3 {a window outside the samples fails} -body {
    rf::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {rf: window * is not inside the samples *}

test rf-mean-4 {an empty or reversed window fails} -body {
    rf::mean {0 1 2} {1 1 1} 1.5 1.5
} -returnCodes error -match glob -result {rf: window * is not inside the samples *}

test rf-mean-5 {NaN at the last sample fails} -body {
    rf::mean {0 1 2} {1 1 nan} 0 1
} -returnCodes error -match glob -result {rf: * is not a finite number*}

cleanupTests
