# rf.tcl - measurement helpers for the mudlark-gain bench post-scripts.
#
# The benches run ngspice, which writes REAL vectors with
#     set wr_vecnames
#     set wr_singlescale
#     wrdata FILE vec1 vec2 ...
# giving one header line of names and then rows of numbers, the scale
# (frequency or time) first.  Everything read from such a file, and every
# figure handed on, must be a finite double: a NaN compares false against
# everything in expr, so a picker written as {$v < $least} would skip it
# without a word.  Every bad input therefore raises an error that starts
# with "rf: "; no procedure returns a default value.
#
# Complex numbers are two-element lists {re im}.

package require Tcl 8.6

namespace eval rf {
    namespace export finite read_table column check_band worst band_worst \
        at db10 db20 complex cadd csub cmul cdiv cabs rollett stability \
        noise_figure fit_cubic iip3_dbm emit

    # Relative tolerance for band edges and band membership.
    variable reltol 1e-9

    # Plain decimal numbers only: no hex, no octal, no NaN or Inf words.
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable max_double 1.7976931348623157e308
}

# rf::finite value ?what?
#   Returns value as a double.  Raises an error unless value is a finite
#   real number written in decimal.  what names the value in the message.
proc rf::finite {value {what value}} {
    variable number_re
    variable max_double
    set text [string trim $value]
    if {![regexp $number_re $text]} {
        error "rf: $what is not a finite number: \"$value\""
    }
    # scan reads the text as decimal, so "010" is ten, not octal eight.
    set x [scan $text %f]
    if {!(abs($x) <= $max_double)} {
        error "rf: $what is not a finite number: \"$value\""
    }
    return $x
}

# Tolerant a <= b, with the tolerance relative to the larger magnitude.
proc rf::LessEq {a b} {
    variable reltol
    expr {$a <= $b + $reltol * max(abs($a), abs($b))}
}

# Checks every element of a list with rf::finite and returns the doubles.
proc rf::FiniteList {values what} {
    set out {}
    set i 0
    foreach v $values {
        lappend out [finite $v "$what element $i"]
        incr i
    }
    return $out
}

# Checks a scale: at least two points, all finite, strictly increasing.
proc rf::Scale {freqs} {
    if {[llength $freqs] < 2} {
        error "rf: scale has [llength $freqs] point(s), at least 2 needed"
    }
    set out [FiniteList $freqs scale]
    set prev [lindex $out 0]
    set i 0
    foreach f [lrange $out 1 end] {
        incr i
        if {!($f > $prev)} {
            error "rf: scale is not strictly increasing at point $i\
                ($prev then $f)"
        }
        set prev $f
    }
    return $out
}

# Checks that two lists have the same length.
proc rf::SameLength {freqs values} {
    if {[llength $freqs] != [llength $values]} {
        error "rf: scale has [llength $freqs] points but values have\
            [llength $values]"
    }
}

# rf::read_table path ?rows?
#   Reads an ngspice wrdata file into a dict: column name -> list of
#   doubles.  When rows is given, the file must hold exactly that many rows.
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

    # Header: names, none of which may look like a number.
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[regexp $number_re $name] || [string is double -strict $name]} {
            error "rf: no header line in $path (first line starts with data)"
        }
    }
    # wrdata of "all" repeats the scale as the second column
    set repeated [expr {[llength $names] > 2 && [lindex $names 0] eq [lindex $names 1]}]
    if {$repeated} {
        set names [lreplace $names 1 1]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "rf: duplicate column names in $path: $names"
    }
    set ncol [llength $names]

    set columns [lrepeat $ncol {}]
    set count 0
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {$repeated} {
            if {[lindex $fields 0] ne [lindex $fields 1]} {
                error "rf: $path line $lineno repeats its scale with another value"
            }
            set fields [lreplace $fields 1 1]
        }
        if {[llength $fields] != $ncol} {
            error "rf: $path line $lineno has [llength $fields] fields,\
                header has $ncol (file cut short?)"
        }
        set c 0
        foreach name $names v $fields {
            lset columns $c end+1 \
                [finite $v "$path line $lineno column $name"]
            incr c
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
    foreach name $names col $columns {
        dict set table $name $col
    }
    return $table
}

# rf::column table name
#   Returns one column of a table from rf::read_table.
proc rf::column {table name} {
    if {![dict exists $table $name]} {
        error "rf: no column \"$name\"; columns are: [dict keys $table]"
    }
    return [dict get $table $name]
}

# rf::check_band freqs fmin fmax
#   Raises an error unless the scale is strictly increasing and its first
#   point is at or below fmin and its last at or above fmax.
proc rf::check_band {freqs fmin fmax} {
    set fmin [finite $fmin "band start"]
    set fmax [finite $fmax "band end"]
    if {$fmin > $fmax} {
        error "rf: band start $fmin is above band end $fmax"
    }
    set f [Scale $freqs]
    set first [lindex $f 0]
    set last [lindex $f end]
    if {![LessEq $first $fmin] || ![LessEq $fmax $last]} {
        error "rf: sweep $first to $last does not cover band $fmin to $fmax"
    }
    return
}

# rf::worst values min|max
#   Returns the least (min) or greatest (max) of the values.
proc rf::worst {values mode} {
    if {$mode ni {min max}} {
        error "rf: worst mode must be min or max, got \"$mode\""
    }
    if {[llength $values] == 0} {
        error "rf: worst of an empty list"
    }
    set v [FiniteList $values values]
    return [tcl::mathfunc::$mode {*}$v]
}

# Worst value over the band and the scale point where it occurs.
# Returns {value frequency}; the first point wins a tie.
proc rf::BandWorstAt {freqs values fmin fmax mode} {
    if {$mode ni {min max}} {
        error "rf: worst mode must be min or max, got \"$mode\""
    }
    SameLength $freqs $values
    check_band $freqs $fmin $fmax
    set fs [Scale $freqs]
    set vs [FiniteList $values values]
    set best {}
    foreach f $fs v $vs {
        if {![LessEq $fmin $f] || ![LessEq $f $fmax]} {
            continue
        }
        if {$best eq ""
                || ($mode eq "min" && $v < [lindex $best 0])
                || ($mode eq "max" && $v > [lindex $best 0])} {
            set best [list $v $f]
        }
    }
    if {$best eq ""} {
        error "rf: no sweep point lies in band $fmin to $fmax"
    }
    return $best
}

# rf::band_worst freqs values fmin fmax min|max
#   Checks the band, then returns the worst value over the points in it.
proc rf::band_worst {freqs values fmin fmax mode} {
    return [lindex [BandWorstAt $freqs $values $fmin $fmax $mode] 0]
}

# rf::at freqs values f
#   Linear interpolation of values at f.  f must lie on the scale.
proc rf::at {freqs values f} {
    SameLength $freqs $values
    set fs [Scale $freqs]
    set vs [FiniteList $values values]
    set f [finite $f "interpolation point"]
    set first [lindex $fs 0]
    set last [lindex $fs end]
    if {![LessEq $first $f] || ![LessEq $f $last]} {
        error "rf: $f lies outside the scale $first to $last"
    }
    # Within tolerance of an end: pin it to the end.
    set f [expr {min(max($f, $first), $last)}]
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set f1 [lindex $fs $i]
        if {$f <= $f1} {
            set f0 [lindex $fs $i-1]
            set v0 [lindex $vs $i-1]
            set v1 [lindex $vs $i]
            return [expr {$v0 + ($v1 - $v0) * ($f - $f0) / ($f1 - $f0)}]
        }
    }
    return [lindex $vs end]
}

# rf::db10 x, rf::db20 x
#   Power and amplitude ratios in decibels.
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

# Complex numbers as {re im}.

proc rf::complex {re im} {
    return [list [finite $re "real part"] [finite $im "imaginary part"]]
}

# Checks a complex number and returns its parts.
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

# rf::rollett s11 s12 s21 s22
#   Rollett stability factor K and |delta| of a two-port:
#     delta = S11*S22 - S12*S21
#     K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2*|S12*S21|)
proc rf::rollett {s11 s12 s21 s22} {
    set s11 [Parts $s11 S11]
    set s12 [Parts $s12 S12]
    set s21 [Parts $s21 S21]
    set s22 [Parts $s22 S22]
    set loop [cmul $s12 $s21]
    set delta [cabs [csub [cmul $s11 $s22] $loop]]
    set p [cabs $loop]
    if {$p == 0} {
        error "rf: K is undefined when |S12*S21| is zero"
    }
    set m11 [cabs $s11]
    set m22 [cabs $s22]
    set k [expr {(1.0 - $m11 * $m11 - $m22 * $m22 + $delta * $delta)
                 / (2.0 * $p)}]
    return [dict create k $k delta $delta]
}

# rf::stability table fmin fmax
#   Least K and greatest |delta| over the band, with their frequencies.
#   table comes from rf::read_table with columns frequency and
#   s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im.
proc rf::stability {table fmin fmax} {
    set freqs [column $table frequency]
    check_band $freqs $fmin $fmax
    foreach p {s11 s12 s21 s22} {
        set re($p) [column $table ${p}_re]
        set im($p) [column $table ${p}_im]
    }
    set ks {}
    set ds {}
    foreach f $freqs \
            a $re(s11) b $im(s11) c $re(s12) d $im(s12) \
            e $re(s21) g $im(s21) h $re(s22) i $im(s22) {
        set r [rollett [list $a $b] [list $c $d] [list $e $g] [list $h $i]]
        lappend ks [dict get $r k]
        lappend ds [dict get $r delta]
    }
    lassign [BandWorstAt $freqs $ks $fmin $fmax min] kmin fk
    lassign [BandWorstAt $freqs $ds $fmin $fmax max] dmax fd
    return [dict create k_min $kmin delta_max $dmax \
                f_k_min $fk f_delta_max $fd]
}

# rf::noise_figure total source temp_c
#   Noise figure in dB referred to a 290 K source.  total is the total
#   output noise density and source the source resistor's own output
#   contribution (both V/sqrt(Hz)) from a .noise run with the whole
#   circuit, source included, at temp_c Celsius.  The source noise power
#   scales with its temperature, so at 290 K it would be
#   N_source * 290 / T, and
#     F = 1 + (N_total - N_source) / (N_source * 290 / T).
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
    set t [expr {$temp_c + 273.15}]
    if {$t <= 0} {
        error "rf: temperature $temp_c C is not above absolute zero"
    }
    set nt [expr {$total * $total}]
    set ns [expr {$source * $source}]
    set f [expr {1.0 + ($nt - $ns) / ($ns * 290.0 / $t)}]
    return [db10 $f]
}

# rf::fit_cubic amplitudes fundamentals
#   Least-squares fit of F(A) = a1*A + (3/4)*a3*A^3, the fundamental of
#   y = a1*x + a3*x^3 driven by x = A*cos(wt), to the given input peak
#   amplitudes and output fundamental amplitudes.  Returns dict a1 a3.
proc rf::fit_cubic {amplitudes fundamentals} {
    SameLength $amplitudes $fundamentals
    set n [llength $amplitudes]
    if {$n < 3} {
        error "rf: cubic fit needs at least 3 points, got $n"
    }
    set as [FiniteList $amplitudes amplitudes]
    set ys [FiniteList $fundamentals fundamentals]
    foreach a $as {
        if {$a <= 0} {
            error "rf: amplitudes must be positive, got $a"
        }
    }
    if {[llength [lsort -real -unique $as]] != $n} {
        error "rf: amplitudes must be distinct: $as"
    }
    # Fit y = p*u + q*u^3 with u = A/scale, which keeps the normal
    # equations well conditioned whatever the amplitude range.
    set scale [tcl::mathfunc::max {*}$as]
    set s11 0.0; set s12 0.0; set s22 0.0; set b1 0.0; set b2 0.0
    foreach a $as y $ys {
        set u [expr {$a / $scale}]
        set u3 [expr {$u * $u * $u}]
        set s11 [expr {$s11 + $u * $u}]
        set s12 [expr {$s12 + $u * $u3}]
        set s22 [expr {$s22 + $u3 * $u3}]
        set b1 [expr {$b1 + $u * $y}]
        set b2 [expr {$b2 + $u3 * $y}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {!($det > 1e-12 * $s11 * $s22)} {
        error "rf: cubic fit is singular for amplitudes $as"
    }
    set p [expr {($b1 * $s22 - $b2 * $s12) / $det}]
    set q [expr {($s11 * $b2 - $s12 * $b1) / $det}]
    set a1 [expr {$p / $scale}]
    set a3 [expr {$q / (0.75 * $scale * $scale * $scale)}]
    return [dict create a1 [finite $a1 a1] a3 [finite $a3 a3]]
}

# rf::iip3_dbm a1 a3 ?r0?
#   Input third-order intercept in dBm.  The intercept peak amplitude is
#   A^2 = (4/3)*|a1/a3|; A is the peak available voltage across a matched
#   r0 port, so the power is A^2/(2*r0).  Either sign of a3 has an
#   intercept; a3 = 0 has none.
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

# rf::emit name value
#   Prints "name = value" for the sign-off tool.
proc rf::emit {name value} {
    if {![regexp {^[^\s=]+$} $name]} {
        error "rf: figure name must be one word without '=', got \"$name\""
    }
    set v [finite $value $name]
    puts [format "%s = %.6g" $name $v]
    return
}

package provide rf 1.0
