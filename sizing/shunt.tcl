# Series inductance that re-centres a matched input behind a shunt capacitance

package require Tcl 8.6

namespace eval shunt {}

# Behind a shunt C_p, the series branch R + jX gives a real admittance when
# w C_p (R^2 + X^2) = X. We take the root that goes to zero with C_p, written
# as 2 w C_p R^2 / (1 + sqrt(1 - (2 w C_p R)^2)) so that it keeps its digits
# for a small C_p. The result is X / w, the inductance to add to the branch.
proc shunt::added_inductance {freq c_p r} {
    foreach {what value} [list frequency $freq "shunt capacitance" $c_p resistance $r] {
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "shunt: $what is not a finite number: \"$value\""
        }
    }
    if {$freq <= 0 || $r <= 0} {
        error "shunt: frequency and resistance must be positive, got $freq Hz and $r ohm"
    }
    if {$c_p < 0} {
        error "shunt: shunt capacitance must not be negative, got $c_p F"
    }
    set w [expr {2 * acos(-1) * $freq}]
    set k [expr {2 * $w * $c_p * $r}]
    if {$k >= 1} {
        error "shunt: no series reactance cancels [format %.4g $c_p] F across\
            $r ohm at [format %.4g $freq] Hz (2 w C_p R = [format %.3f $k])"
    }
    set x [expr {2 * $w * $c_p * $r * $r / (1 + sqrt(1 - $k * $k))}]
    return [expr {$x / $w}]
}
