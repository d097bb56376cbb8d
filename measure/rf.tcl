# Measurement helpers for the bench post-scripts

package require Tcl 8.6

namespace eval rf {
    namespace export finite read_table column check_band worst band_worst \
        at db10 db20 complex cadd csub cmul cdiv cabs rollett stability \
        noise_figure fit_cubic fit_cubic_complex iip3_dbm emit fundamental \
        phasor settle mean

    # Band edge tolerance, relative
    variable reltol 1e-9

    # Plain decimal numbers only
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable max_double 1.7976931348623157e308
}

proc rf::finite {value {what value}} {
    variable number_re
    variable max_double
    set text [string trim $value]
    if {![regexp $number_re $text]} {
        error "rf: $what is not a finite number: \"$value\""
    }

    # We read with scan so that 010 is ten. expr would take it as octal eight.
    set x [scan $text %f]
    if {!(abs($x) <= $max_double)} {
        error "rf: $what is not a finite number: \"$value\""
    }
    return $x
}

# Input checks

proc rf::LessEq {a b} {
    variable reltol
    expr {$a <= $b + $reltol * max(abs($a), abs($b))}
}

proc rf::FiniteList {values what} {
    set out {}
    set index 0
    foreach value $values {
        lappend out [finite $value "$what element $index"]
        incr index
    }
    return $out
}

proc rf::Scale {freqs} {
    if {[llength $freqs] < 2} {
        error "rf: scale has [llength $freqs] point(s), at least 2 needed"
    }
    set out [FiniteList $freqs scale]
    set previous [lindex $out 0]
    set index 0
    foreach f [lrange $out 1 end] {
        incr index
        if {!($f > $previous)} {
            error "rf: scale is not strictly increasing at point $index\
                ($previous then $f)"
        }
        set previous $f
    }
    return $out
}

proc rf::SameLength {freqs values} {
    if {[llength $freqs] != [llength $values]} {
        error "rf: scale has [llength $freqs] points but values have\
            [llength $values]"
    }
}

# Reading wrdata files

proc rf::read_table {path {rows ""}} {
    variable number_re
    if {$rows ne ""} {
        if {![regexp {^[0-9]+$} $rows] || [scan $rows %d] < 1} {
            error "rf: row count must be a positive integer, got \"$rows\""
        }
        set rows [scan $rows %d]
    }
    if {![file isfile $path]} {
        error "rf: no such file: $path"
    }
    if {[catch {open $path r} chan]} {
        error "rf: cannot read $path: $chan"
    }
    try {
        set text [read $chan]
    } finally {
        close $chan
    }
    if {[string trim $text] eq ""} {
        error "rf: file is empty: $path"
    }
    set lines [split [string trimright $text] \n]

    # Header line
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[regexp $number_re $name] || [string is double -strict $name]} {
            error "rf: no header line in $path (first line starts with data)"
        }
    }

    # wrdata of "all" writes the scale twice, so we drop the second copy.
    set repeated [expr {[llength $names] > 2 && [lindex $names 0] eq [lindex $names 1]}]
    if {$repeated} {
        set names [lreplace $names 1 1]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "rf: duplicate column names in $path: $names"
    }
    set width [llength $names]

    # Data rows
    set columns [lrepeat $width {}]
    set count 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {$repeated} {
            if {[lindex $fields 0] ne [lindex $fields 1]} {
                error "rf: $path line $line_number repeats its scale with another value"
            }
            set fields [lreplace $fields 1 1]
        }
        if {[llength $fields] != $width} {
            error "rf: $path line $line_number has [llength $fields] fields,\
                header has $width (file cut short?)"
        }
        set index 0
        foreach name $names field $fields {
            lset columns $index end+1 \
                [finite $field "$path line $line_number column $name"]
            incr index
        }
        incr count
    }
    if {$count < 2} {
        error "rf: $path has $count data row(s), at least 2 needed"
    }
    if {$rows ne "" && $count != $rows} {
        error "rf: $path has $count data rows, expected $rows"
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc rf::column {table name} {
    if {![dict exists $table $name]} {
        error "rf: no column \"$name\"; columns are: [dict keys $table]"
    }
    return [dict get $table $name]
}

# Bands and worst cases

proc rf::check_band {freqs fmin fmax} {
    set fmin [finite $fmin "band start"]
    set fmax [finite $fmax "band end"]
    if {$fmin > $fmax} {
        error "rf: band start $fmin is above band end $fmax"
    }
    set scale [Scale $freqs]
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {![LessEq $first $fmin] || ![LessEq $fmax $last]} {
        error "rf: sweep $first to $last does not cover band $fmin to $fmax"
    }
    return
}

proc rf::worst {values mode} {
    if {$mode ni {min max}} {
        error "rf: worst mode must be min or max, got \"$mode\""
    }
    if {[llength $values] == 0} {
        error "rf: worst of an empty list"
    }
    set checked [FiniteList $values values]
    return [tcl::mathfunc::$mode {*}$checked]
}

# Returns {value frequency}, and the first point wins a tie.
proc rf::BandWorstAt {freqs values fmin fmax mode} {
    if {$mode ni {min max}} {
        error "rf: worst mode must be min or max, got \"$mode\""
    }
    SameLength $freqs $values
    check_band $freqs $fmin $fmax
    set freqs [Scale $freqs]

    # Every value must pass rf::finite before it reaches the picker. A NaN
    # compares false both ways in expr, and the picker would skip it quietly.
    set values [FiniteList $values values]
    set best {}
    foreach f $freqs value $values {
        if {![LessEq $fmin $f] || ![LessEq $f $fmax]} {
            continue
        }
        if {$best eq ""
                || ($mode eq "min" && $value < [lindex $best 0])
                || ($mode eq "max" && $value > [lindex $best 0])} {
            set best [list $value $f]
        }
    }
    if {$best eq ""} {
        error "rf: no sweep point lies in band $fmin to $fmax"
    }
    return $best
}

proc rf::band_worst {freqs values fmin fmax mode} {
    return [lindex [BandWorstAt $freqs $values $fmin $fmax $mode] 0]
}

# Interpolation

proc rf::at {freqs values f} {
    SameLength $freqs $values
    set scale [Scale $freqs]
    set samples [FiniteList $values values]
    set f [finite $f "interpolation point"]
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {![LessEq $first $f] || ![LessEq $f $last]} {
        error "rf: $f lies outside the scale $first to $last"
    }

    # Pin to the scale ends
    set f [expr {min(max($f, $first), $last)}]

    for {set i 1} {$i < [llength $scale]} {incr i} {
        set f1 [lindex $scale $i]
        if {$f <= $f1} {
            set f0 [lindex $scale $i-1]
            set v0 [lindex $samples $i-1]
            set v1 [lindex $samples $i]
            return [expr {$v0 + ($v1 - $v0) * ($f - $f0) / ($f1 - $f0)}]
        }
    }
    return [lindex $samples end]
}

# Decibels

proc rf::db10 {x} {
    set x [finite $x "db10 argument"]
    if {$x <= 0} {
        error "rf: db10 of a non-positive value: $x"
    }
    return [expr {10.0 * log10($x)}]
}

proc rf::db20 {x} {
    set x [finite $x "db20 argument"]
    if {$x <= 0} {
        error "rf: db20 of a non-positive value: $x"
    }
    return [expr {20.0 * log10($x)}]
}

# Complex numbers as {re im}

proc rf::complex {re im} {
    return [list [finite $re "real part"] [finite $im "imaginary part"]]
}

proc rf::Parts {z {what "complex number"}} {
    if {[llength $z] != 2} {
        error "rf: $what must be a list {re im}, got \"$z\""
    }
    return [list [finite [lindex $z 0] "$what real part"] \
                 [finite [lindex $z 1] "$what imaginary part"]]
}

proc rf::cadd {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc rf::csub {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc rf::cmul {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rf::cdiv {a b} {
    lassign [Parts $a] ar ai
    lassign [Parts $b "divisor"] br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "rf: complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] \
                 [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc rf::cabs {z} {
    lassign [Parts $z] re im
    return [expr {hypot($re, $im)}]
}

# Stability

proc rf::rollett {s11 s12 s21 s22} {
    set s11 [Parts $s11 S11]
    set s12 [Parts $s12 S12]
    set s21 [Parts $s21 S21]
    set s22 [Parts $s22 S22]
    set loop [cmul $s12 $s21]
    set delta [cabs [csub [cmul $s11 $s22] $loop]]
    set loop_gain [cabs $loop]
    if {$loop_gain == 0} {
        error "rf: K is undefined when |S12*S21| is zero"
    }
    set m11 [cabs $s11]
    set m22 [cabs $s22]
    set k [expr {(1.0 - $m11 * $m11 - $m22 * $m22 + $delta * $delta)
                 / (2.0 * $loop_gain)}]
    return [dict create k $k delta $delta]
}

proc rf::stability {table fmin fmax} {
    set freqs [column $table frequency]
    check_band $freqs $fmin $fmax
    foreach port {s11 s12 s21 s22} {
        set re($port) [column $table ${port}_re]
        set im($port) [column $table ${port}_im]
    }

    # K and delta at every point
    set k_values {}
    set deltas {}
    foreach f $freqs \
            a $re(s11) b $im(s11) c $re(s12) d $im(s12) \
            e $re(s21) g $im(s21) h $re(s22) i $im(s22) {
        set result [rollett [list $a $b] [list $c $d] [list $e $g] [list $h $i]]
        lappend k_values [dict get $result k]
        lappend deltas [dict get $result delta]
    }

    lassign [BandWorstAt $freqs $k_values $fmin $fmax min] k_min f_k_min
    lassign [BandWorstAt $freqs $deltas $fmin $fmax max] delta_max f_delta_max
    return [dict create k_min $k_min delta_max $delta_max \
                f_k_min $f_k_min f_delta_max $f_delta_max]
}

# Noise figure

proc rf::noise_figure {total source temp_c} {
    set total [finite $total "total noise density"]
    set source [finite $source "source noise density"]
    set temp_c [finite $temp_c "temperature"]
    if {$source <= 0} {
        error "rf: source noise density must be positive, got $source"
    }
    if {$total < $source} {
        error "rf: total noise density $total is below the source's\
            own $source"
    }
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0} {
        error "rf: temperature $temp_c C is not above absolute zero"
    }

    # The source resistor was simulated at temp_c, but the figure is referred
    # to a 290 K source. We scale its noise power by 290 / T for the reference.
    set total_power [expr {$total * $total}]
    set source_power [expr {$source * $source}]
    set factor [expr {1.0 + ($total_power - $source_power)
                      / ($source_power * 290.0 / $kelvin)}]
    return [db10 $factor]
}

# Third-order intercept

proc rf::CubicAmplitudes {amplitudes outputs least} {
    SameLength $amplitudes $outputs
    set n [llength $amplitudes]
    if {$n < $least} {
        error "rf: cubic fit needs at least $least points, got $n"
    }
    set inputs [FiniteList $amplitudes amplitudes]
    foreach a $inputs {
        if {$a <= 0} {
            error "rf: amplitudes must be positive, got $a"
        }
    }
    if {[llength [lsort -real -unique $inputs]] != $n} {
        error "rf: amplitudes must be distinct: $inputs"
    }
    return $inputs
}

# Least squares of y = a1*A + (3/4)*a3*A^3, and + (5/8)*a5*A^5 when fifth
# is set, returned as {a1 a3} or {a1 a3 a5}
proc rf::CubicSolve {inputs outputs {fifth 0}} {
    # We fit in u = A/scale. This keeps the normal equations well
    # conditioned at millivolt amplitudes.
    set scale [tcl::mathfunc::max {*}$inputs]
    set powers [expr {$fifth ? {1 3 5} : {1 3}}]
    set size [llength $powers]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach a $inputs y $outputs {
        set u [expr {$a / $scale}]
        set terms [lmap power $powers {expr {$u ** $power}}]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $terms $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
        }
    }

    # Elimination without pivoting, since the normal matrix is positive
    # definite. A pivot that has lost all but 1e-12 of its diagonal means
    # that the points cannot tell the terms apart.
    set diagonal [lmap k [lsearch -all $powers *] {lindex $matrix $k $k}]
    for {set k 0} {$k < $size} {incr k} {
        if {!([lindex $matrix $k $k] > 1e-12 * [lindex $diagonal $k])} {
            error "rf: cubic fit is singular for amplitudes $inputs"
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    # Unscale
    set coefficients {}
    foreach power $powers weight {1.0 0.75 0.625} name {a1 a3 a5} value $solution {
        if {$power eq ""} break
        lappend coefficients [finite [expr {$value / ($weight * $scale ** $power)}] $name]
    }
    return $coefficients
}

# Fit of F(A) = a1*A + (3/4)*a3*A^3
proc rf::fit_cubic {amplitudes fundamentals} {
    set inputs [CubicAmplitudes $amplitudes $fundamentals 3]
    lassign [CubicSolve $inputs [FiniteList $fundamentals fundamentals]] a1 a3
    return [dict create a1 $a1 a3 $a3]
}

# Fit of the fundamental's phasor Y(A) = (a1 + (3/4)*a3*A^2) * A, that is of
# the gain Y/A, with complex a1 and a3. The real and imaginary parts are
# fitted apart, each as rf::fit_cubic fits a real sweep. The result holds
# |a1| as a1, its phase as a1_deg, and a3 turned into a1's frame: its part in
# phase with a1 as a3 and its part 90 degrees ahead as b3. A sweep with no
# phase therefore gives rf::fit_cubic's a1 and a3 and a b3 of zero.
#
# With fifth set, the gain takes (5/8)*a5*A^4 as well, returned as a5 and b5
# in the same frame. This term takes up the compression above third order,
# so that a3 and b3 keep their small-signal values over a wider sweep.
proc rf::fit_cubic_complex {amplitudes phasors {fifth 0}} {
    if {$fifth ni {0 1}} {
        error "rf: fifth must be 0 or 1, got \"$fifth\""
    }
    set inputs [CubicAmplitudes $amplitudes $phasors [expr {$fifth ? 4 : 3}]]
    set index 0
    set reals {}
    set imaginaries {}
    foreach phasor $phasors {
        lassign [Parts $phasor "phasor $index"] re im
        lappend reals $re
        lappend imaginaries $im
        incr index
    }
    lassign [CubicSolve $inputs $reals $fifth] a1_re a3_re a5_re
    lassign [CubicSolve $inputs $imaginaries $fifth] a1_im a3_im a5_im
    set a1 [expr {hypot($a1_re, $a1_im)}]
    if {$a1 == 0} {
        error "rf: the fitted a1 is zero, a3 has no frame"
    }

    # Each term times conj(a1) / |a1|
    set fit [dict create a1 $a1 a1_deg [expr {atan2($a1_im, $a1_re) * 180.0 / acos(-1.0)}] \
        a3 [expr {($a3_re * $a1_re + $a3_im * $a1_im) / $a1}] \
        b3 [expr {($a3_im * $a1_re - $a3_re * $a1_im) / $a1}]]
    if {$fifth} {
        dict set fit a5 [expr {($a5_re * $a1_re + $a5_im * $a1_im) / $a1}]
        dict set fit b5 [expr {($a5_im * $a1_re - $a5_re * $a1_im) / $a1}]
    }
    return $fit
}

# The intercept amplitude A is the peak available voltage of a matched r0
# port, so the power is A^2 / (2 r0). Either sign of a3 gives an intercept.
proc rf::iip3_dbm {a1 a3 {r0 50.0}} {
    set a1 [finite $a1 a1]
    set a3 [finite $a3 a3]
    set r0 [finite $r0 "port resistance"]
    if {$a3 == 0} {
        error "rf: a3 is zero, there is no third-order intercept"
    }
    if {$a1 == 0} {
        error "rf: a1 is zero, there is no third-order intercept"
    }
    if {$r0 <= 0} {
        error "rf: port resistance must be positive, got $r0"
    }
    set a2 [expr {4.0 / 3.0 * abs($a1 / $a3)}]
    set watts [expr {$a2 / (2.0 * $r0)}]
    return [db10 [expr {$watts / 1e-3}]]
}

# Transient tones

proc rf::ToneFrequency {freq} {
    set freq [finite $freq "tone frequency"]
    if {$freq <= 0} {
        error "rf: tone frequency must be positive, got $freq"
    }
    return $freq
}

# Interpolated value at t
proc rf::SampleAt {times values index t} {
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$t == $t0} {
        return $v0
    }
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples of [t0, t1], the edges by interpolation
proc rf::WindowSamples {times values t0 t1} {
    set lower [lsearch -bisect -real $times $t0]
    set upper [lsearch -bisect -real $times $t1]
    set inner_end [expr {[lindex $times $upper] == $t1 ? $upper - 1 : $upper}]
    set points [list $t0 {*}[lrange $times $lower+1 $inner_end] $t1]
    set samples [list [SampleAt $times $values $lower $t0] \
        {*}[lrange $values $lower+1 $inner_end] \
        [SampleAt $times $values $upper $t1]]
    return [list $points $samples]
}

proc rf::ToneInputs {times values freq} {
    SameLength $times $values
    list [Scale $times] [FiniteList $values values] [ToneFrequency $freq]
}

# The phasor {re im} of the tone, v(t) = re * cos(w t) - im * sin(w t), with
# t = 0 as the reference so that every window of a steady tone reads alike.
# The lists arrive checked, because rf::settle calls this once per period.
proc rf::Phasor {times values freq t0 t1} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {![LessEq $first $t0] || ![LessEq $t1 $last]} {
        error "rf: window $t0 to $t1 is not inside the samples $first to $last"
    }

    # Period count
    set periods [expr {($t1 - $t0) * $freq}]
    set whole [expr {round($periods)}]
    if {$periods < 1.0 - 1e-3} {
        error "rf: window $t0 to $t1 holds [format %.6g $periods] periods,\
            at least one whole period needed"
    }
    if {abs($periods - $whole) > 1e-3} {
        error "rf: window $t0 to $t1 holds [format %.6g $periods] periods,\
            not a whole number"
    }

    # Samples in the window
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]
    set lower [lsearch -bisect -real $times $t0]
    set upper [lsearch -bisect -real $times $t1]
    set count [expr {$upper - $lower + ([lindex $times $lower] == $t0)}]
    if {$count < 8 * $whole} {
        error "rf: window $t0 to $t1 holds $count samples over $whole\
            periods, at least 8 per period needed"
    }

    lassign [WindowSamples $times $values $t0 $t1] points samples

    # Trapezoid sums
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set cosine_sum 0.0
    set sine_sum 0.0
    set previous_t {}
    foreach t $points v $samples {
        set phase [expr {$omega * $t}]
        set in_phase [expr {$v * cos($phase)}]
        set quadrature [expr {$v * sin($phase)}]
        if {$previous_t ne ""} {
            set half_step [expr {0.5 * ($t - $previous_t)}]
            set cosine_sum [expr {$cosine_sum + $half_step * ($in_phase + $previous_in_phase)}]
            set sine_sum [expr {$sine_sum + $half_step * ($quadrature + $previous_quadrature)}]
        }
        set previous_t $t
        set previous_in_phase $in_phase
        set previous_quadrature $quadrature
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$scale * $cosine_sum}] [expr {-$scale * $sine_sum}]]
}

proc rf::Fundamental {times values freq t0 t1} {
    return [cabs [Phasor $times $values $freq $t0 $t1]]
}

proc rf::fundamental {times values freq t0 t1} {
    lassign [ToneInputs $times $values $freq] times values freq
    set t0 [finite $t0 "window start"]
    set t1 [finite $t1 "window end"]
    return [Fundamental $times $values $freq $t0 $t1]
}

proc rf::phasor {times values freq t0 t1} {
    lassign [ToneInputs $times $values $freq] times values freq
    set t0 [finite $t0 "window start"]
    set t1 [finite $t1 "window end"]
    return [Phasor $times $values $freq $t0 $t1]
}

proc rf::settle {times values freq t_event t_end tol_db} {
    lassign [ToneInputs $times $values $freq] times values freq
    set t_event [finite $t_event "event time"]
    set t_end [finite $t_end "end time"]
    set tol_db [finite $tol_db "settling tolerance"]
    if {$tol_db <= 0} {
        error "rf: settling tolerance must be positive, got $tol_db dB"
    }
    set period [expr {1.0 / $freq}]
    if {![LessEq [expr {$t_event + 10.0 * $period}] $t_end]} {
        error "rf: end time $t_end is less than 10 periods after the event\
            at $t_event"
    }

    # Final amplitude and its band
    set final [Fundamental $times $values $freq \
        [expr {$t_end - 10.0 * $period}] $t_end]
    if {$final == 0} {
        error "rf: final amplitude is zero"
    }
    set ratio [expr {10.0 ** ($tol_db / 20.0)}]
    set low [expr {$final / $ratio}]
    set high [expr {$final * $ratio}]

    # One window per period. The last one is clipped to t_end to absorb
    # rounding in the period count.
    set count [expr {int(floor(($t_end - $t_event) * $freq + 1e-6))}]
    set last_out -1
    set settled_at 0.0
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$t_event + $k * $period}]
        set stop [expr {min($t_event + ($k + 1) * $period, $t_end)}]
        set amplitude [Fundamental $times $values $freq $start $stop]
        if {!($amplitude >= $low && $amplitude <= $high)} {
            set last_out $k
            set settled_at [expr {$stop - $t_event}]
        }
    }
    if {$last_out == $count - 1} {
        error "rf: tone has not settled to within $tol_db dB by $t_end"
    }
    return $settled_at
}

# Mean over a window, trapezoid rule
proc rf::mean {times values t0 t1} {
    SameLength $times $values
    set times [Scale $times]
    set values [FiniteList $values values]
    set t0 [finite $t0 "window start"]
    set t1 [finite $t1 "window end"]
    if {!($t1 > $t0) || ![LessEq [lindex $times 0] $t0] || ![LessEq $t1 [lindex $times end]]} {
        error "rf: window $t0 to $t1 is not inside the samples [lindex $times 0] to [lindex $times end]"
    }
    lassign [WindowSamples $times $values \
        [expr {max($t0, [lindex $times 0])}] [expr {min($t1, [lindex $times end])}]] points samples
    set sum 0.0
    foreach t [lrange $points 1 end] previous_t [lrange $points 0 end-1] \
            v [lrange $samples 1 end] previous_v [lrange $samples 0 end-1] {
        set sum [expr {$sum + 0.5 * ($t - $previous_t) * ($v + $previous_v)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Model runs

namespace eval rf {
    namespace export fit_residual fit_residual_complex read_tones wake_delay \
        two_tone_iip3 model_noise_figure
}

# Largest relative deviation of the points from a fit of rf::fit_cubic
proc rf::fit_residual {fit amplitudes fundamentals} {
    SameLength $amplitudes $fundamentals
    set a1 [finite [dict get $fit a1] a1]
    set a3 [finite [dict get $fit a3] a3]
    set worst 0.0
    foreach a [FiniteList $amplitudes amplitudes] y [FiniteList $fundamentals fundamentals] {
        set model [expr {$a1 * $a + 0.75 * $a3 * $a * $a * $a}]
        if {$model == 0} {
            error "rf: the fit is zero at amplitude $a"
        }
        set worst [expr {max($worst, abs($y / $model - 1.0))}]
    }
    return $worst
}

# Largest relative distance of the phasors from a fit of
# rf::fit_cubic_complex, the distance taken as the magnitude of the difference
proc rf::fit_residual_complex {fit amplitudes phasors} {
    SameLength $amplitudes $phasors
    set names {a1 a1_deg a3 b3}
    if {[dict exists $fit a5] || [dict exists $fit b5]} {
        lappend names a5 b5
    } else {
        lassign {0.0 0.0} a5 b5
    }
    foreach name $names {
        if {![dict exists $fit $name]} {
            error "rf: the fit has no $name"
        }
        set $name [finite [dict get $fit $name] $name]
    }
    set turn [expr {$a1_deg * acos(-1.0) / 180.0}]
    set frame [list [expr {cos($turn)}] [expr {sin($turn)}]]
    set worst 0.0
    set index 0
    foreach a [FiniteList $amplitudes amplitudes] phasor $phasors {
        set measured [Parts $phasor "phasor $index"]
        set square [expr {$a * $a}]
        set gain [list [expr {$a1 + 0.75 * $a3 * $square + 0.625 * $a5 * $square * $square}] \
            [expr {0.75 * $b3 * $square + 0.625 * $b5 * $square * $square}]]
        set model [cmul [cmul $frame $gain] [list $a 0.0]]
        set size [cabs $model]
        if {$size == 0} {
            error "rf: the fit is zero at amplitude $a"
        }
        set worst [expr {max($worst, [cabs [csub $measured $model]] / $size)}]
        incr index
    }
    return $worst
}

# Two-tone table written by model/lna_tb.sv, one row per input level. The
# levels must be exactly those asked for, so a file left by another run fails.
proc rf::read_tones {path levels} {
    set wanted [FiniteList $levels levels]
    set table [read_table $path [llength $wanted]]
    foreach name {level_dbm in_2440 out_2400 out_2440 out_2480 out_2520} {
        column $table $name
    }
    set row 0
    foreach want $wanted got [column $table level_dbm] {
        if {abs($got - $want) > 1e-3} {
            error "rf: $path row $row is at $got dBm, expected $want dBm"
        }
        incr row
    }
    return $table
}

# Wake-up table written by model/lna_tb.sv, one row per clock: the largest
# output while en is low, and the time from the rise of en to the first
# output that is not zero. en must start low, rise once and stay high.
proc rf::wake_delay {path} {
    set table [read_table $path]
    set off_peak ""
    set rise ""
    set delay ""
    set row 0
    foreach time [column $table time_ns] enable [column $table en] output [column $table vout] {
        if {$enable != 0 && $enable != 1} {
            error "rf: $path row $row has en $enable, not 0 or 1"
        }
        if {$enable == 0} {
            if {$rise ne ""} {
                error "rf: $path: en falls again at $time ns"
            }
            set off_peak [expr {$off_peak eq "" ? abs($output) : max($off_peak, abs($output))}]
        } else {
            if {$off_peak eq ""} {
                error "rf: $path: en is high from the first row"
            }
            if {$rise eq ""} {
                set rise $time
            }
            if {$delay eq "" && $output != 0} {
                set delay [expr {$time - $rise}]
            }
        }
        incr row
    }
    if {$rise eq ""} {
        error "rf: $path: en never rises"
    }
    if {$delay eq ""} {
        error "rf: $path: the output stays zero after en rises"
    }
    return [dict create off_peak $off_peak delay_ns $delay]
}

# Third-order intercept from a two-tone sweep: input levels in dBm per tone,
# and the fundamental and third-order product amplitudes at the output.
# Each level gives Pin + (P_fund - P_im3) / 2. A level counts only when
# every step of the sweep that touches it has the product rising 3 dB per dB
# and the fundamental 1 dB per dB, within tolerance, and the least intercept
# over those levels is returned with its level. The top level never counts,
# because no step above it can show its own compression.
proc rf::two_tone_iip3 {levels fundamentals products {tolerance 0.05}} {
    SameLength $levels $fundamentals
    SameLength $levels $products
    set levels [Scale $levels]
    set tolerance [finite $tolerance "slope tolerance"]
    set count [llength $levels]
    if {$count < 3} {
        error "rf: two-tone sweep needs at least 3 levels, got $count"
    }
    set fund_db [lmap value [FiniteList $fundamentals fundamentals] {db20 $value}]
    set im3_db [lmap value [FiniteList $products products] {db20 $value}]

    # Slopes of each step
    set passes {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set rise [expr {[lindex $levels $i+1] - [lindex $levels $i]}]
        set fund_slope [expr {([lindex $fund_db $i+1] - [lindex $fund_db $i]) / $rise}]
        set im3_slope [expr {([lindex $im3_db $i+1] - [lindex $im3_db $i]) / $rise}]
        lappend passes [expr {abs($fund_slope - 1.0) <= $tolerance
                              && abs($im3_slope - 3.0) <= $tolerance}]
    }

    # Levels whose steps both pass
    set best {}
    set kept {}
    for {set i 0} {$i < $count - 1} {incr i} {
        if {![lindex $passes $i] || ($i > 0 && ![lindex $passes $i-1])} continue
        set level [lindex $levels $i]
        set intercept [expr {$level + ([lindex $fund_db $i] - [lindex $im3_db $i]) / 2.0}]
        lappend kept $level
        if {$best eq "" || $intercept < [lindex $best 0]} {
            set best [list $intercept $level]
        }
    }
    if {$best eq ""} {
        error "rf: no level of the two-tone sweep shows a 3:1 slope within\
            $tolerance dB/dB"
    }
    return [dict create iip3_dbm [lindex $best 0] level_dbm [lindex $best 1] \
        levels $kept]
}

# Noise figure of the model from its mean-square output with no input. The
# added noise is white over the sampled band of sample_rate / 2, so its
# density referred to the input through a1 is set against k * 290 K * r0,
# the available noise density of the source.
proc rf::model_noise_figure {powers a1 sample_rate {r0 50.0}} {
    if {[llength $powers] == 0} {
        error "rf: model noise figure of an empty list"
    }
    set a1 [finite $a1 a1]
    set sample_rate [finite $sample_rate "sample rate"]
    set r0 [finite $r0 "port resistance"]
    if {$a1 == 0 || $sample_rate <= 0 || $r0 <= 0} {
        error "rf: model noise figure needs a non-zero a1 and a positive\
            sample rate and port resistance"
    }
    set sum 0.0
    foreach power [FiniteList $powers "output powers"] {
        if {$power < 0} {
            error "rf: output power must not be negative, got $power"
        }
        set sum [expr {$sum + $power}]
    }
    set mean [expr {$sum / [llength $powers]}]
    set density [expr {$mean / ($a1 * $a1) / ($sample_rate / 2.0)}]
    set source [expr {1.380649e-23 * 290.0 * $r0}]
    return [db10 [expr {1.0 + $density / $source}]]
}

# Report line for sign-off
proc rf::emit {name value} {
    if {![regexp {^[^\s=]+$} $name]} {
        error "rf: figure name must be one word without '=', got \"$name\""
    }
    set checked [finite $value $name]
    puts [format "%s = %.6g" $name $checked]
    return
}

package provide rf 1.0
