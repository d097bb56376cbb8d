# Mixed-mode conversion and port renormalisation for the differential benches

package require Tcl 8.6
if {![namespace exists ::rf]} {
    source [file join [file dirname [info script]] rf.tcl]
}

namespace eval mixed {
    namespace export differential common renormalise differential_table common_table
}

# Three-port as rows of {re im}
proc mixed::Matrix {s size what} {
    if {[llength $s] != $size} {
        error "mixed: $what needs $size rows, got [llength $s]"
    }
    set checked {}
    foreach row $s {
        if {[llength $row] != $size} {
            error "mixed: $what needs $size columns in each row, got [llength $row]"
        }
        lappend checked [lmap z $row {rf::Parts $z "$what element"}]
    }
    return $checked
}

# Port 1 stays single-ended, ports 2 and 3 (P and N) become one differential
# port referred to twice their own reference. The common mode is left
# terminated in its own reference, which is each output at its own port.
proc mixed::differential {s} {
    return [Mode $s -1.0]
}

# The same three-port seen from the common mode of ports 2 and 3, which is
# referred to half their own reference. The differential mode is left
# terminated.
proc mixed::common {s} {
    return [Mode $s 1.0]
}

# sign -1 takes P less N, and +1 takes P and N together
proc mixed::Mode {s sign} {
    set s [Matrix $s 3 "three-port"]
    lassign [lindex $s 0] s11 s12 s13
    lassign [lindex $s 1] s21 s22 s23
    lassign [lindex $s 2] s31 s32 s33
    set sign [list $sign 0.0]
    set scale [list [expr {1.0 / sqrt(2.0)}] 0.0]
    set s1m [rf::cmul [rf::cadd $s12 [rf::cmul $sign $s13]] $scale]
    set sm1 [rf::cmul [rf::cadd $s21 [rf::cmul $sign $s31]] $scale]
    set smm [rf::cmul [rf::cadd [rf::cadd $s22 [rf::cmul $sign $s23]] \
        [rf::cadd $s33 [rf::cmul $sign $s32]]] {0.5 0.0}]
    return [list [list $s11 $s1m] [list $sm1 $smm]]
}

# One port at a time, from reference r to r' with gamma = (r' - r) / (r' + r)
# and t = (r' + r) / (2 sqrt(r r')):
#   S'kk = (Skk - gamma) / (1 - gamma Skk)
#   S'jk = Sjk / (t (1 - gamma Skk)), and the same for S'kj
#   S'jj = Sjj + gamma Sjk Skj / (1 - gamma Skk)
proc mixed::renormalise {s old new} {
    set s [Matrix $s 2 "two-port"]
    set checked {}
    foreach list [list $old $new] what {"old reference" "new reference"} {
        if {[llength $list] != 2} {
            error "mixed: $what needs two port resistances, got \"$list\""
        }
        lappend checked [lmap r $list {
            set value [rf::finite $r $what]
            if {!($value > 0)} {
                error "mixed: $what must be positive, got $r"
            }
            set value
        }]
    }
    foreach k {0 1} r [lindex $checked 0] r_new [lindex $checked 1] {
        set j [expr {1 - $k}]
        set gamma [expr {($r_new - $r) / ($r_new + $r)}]
        set t [expr {($r_new + $r) / (2.0 * sqrt($r * $r_new))}]
        set skk [lindex $s $k $k]
        set sjk [lindex $s $j $k]
        set skj [lindex $s $k $j]
        set sjj [lindex $s $j $j]
        set denominator [rf::csub {1.0 0.0} [rf::cmul [list $gamma 0.0] $skk]]
        if {[rf::cabs $denominator] < 1e-12} {
            error "mixed: renormalising port [expr {$k + 1}] from $r to $r_new ohm is singular\
                (1 - gamma Skk is zero)"
        }
        set through [rf::cmul [list $t 0.0] $denominator]
        lset s $k $k [rf::cdiv [rf::csub $skk [list $gamma 0.0]] $denominator]
        lset s $j $k [rf::cdiv $sjk $through]
        lset s $k $j [rf::cdiv $skj $through]
        lset s $j $j [rf::cadd $sjj [rf::cdiv [rf::cmul [list $gamma 0.0] \
            [rf::cmul $sjk $skj]] $denominator]]
    }
    return $s
}

# A table of three-port columns s<row><column>_re and _im at z0 on every
# port, as read by rf::read_table, becomes the differential or the common-mode
# two-port at z0 on both ports, in the columns that rf::stability reads.
proc mixed::differential_table {table {z0 50.0}} {
    return [ModeTable $table $z0 differential 2.0]
}

proc mixed::common_table {table {z0 50.0}} {
    return [ModeTable $table $z0 common 0.5]
}

proc mixed::ModeTable {table z0 mode factor} {
    set z0 [rf::finite $z0 "port resistance"]
    set freqs [rf::column $table frequency]
    set columns {}
    foreach row {1 2 3} {
        foreach column {1 2 3} {
            set re($row$column) [rf::column $table s${row}${column}_re]
            set im($row$column) [rf::column $table s${row}${column}_im]
            rf::SameLength $freqs $re($row$column)
            rf::SameLength $freqs $im($row$column)
        }
    }
    set out [dict create frequency $freqs]
    foreach name {s11 s12 s21 s22} {
        dict set out ${name}_re {}
        dict set out ${name}_im {}
    }
    for {set point 0} {$point < [llength $freqs]} {incr point} {
        set s {}
        foreach row {1 2 3} {
            set cells {}
            foreach column {1 2 3} {
                lappend cells [list [lindex $re($row$column) $point] [lindex $im($row$column) $point]]
            }
            lappend s $cells
        }
        set two_port [renormalise [$mode $s] [list $z0 [expr {$factor * $z0}]] [list $z0 $z0]]
        foreach name {s11 s12 s21 s22} index {{0 0} {0 1} {1 0} {1 1}} {
            lassign [lindex $two_port {*}$index] real imaginary
            dict lappend out ${name}_re $real
            dict lappend out ${name}_im $imaginary
        }
    }
    return $out
}

package provide mixed 1.0
