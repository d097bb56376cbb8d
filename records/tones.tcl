# Tone powers and the two-tone intercept, on top of measure/rf.tcl
source [file join [file dirname [info script]] .. measure rf.tcl]

namespace eval tones {
    # resistive part of the mixer load, which output powers are taken in
    variable load 500.0
}

# Available power of a 50 ohm source, from its peak EMF
proc tones::available_dbm {emf} {
    rf::db10 [expr {$emf ** 2 / (8.0 * 50.0) / 1e-3}]
}

proc tones::emf {pin_dbm} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * 10 ** ($pin_dbm / 10.0))}
}

# Power of a peak amplitude in the mixer load's resistor
proc tones::load_dbm {amplitude} {
    variable load
    rf::db10 [expr {$amplitude ** 2 / (2.0 * $load) / 1e-3}]
}

# The exact bins hold on a fixed step. ngspice still cuts the step where
# Newton fails to converge, and such a cut costs a few short steps that moved
# the products by under 0.1 dB, so up to 1 % of the intervals may be off the
# grid. A step that follows the truncation control would move nearly all.
proc tones::check_step {times t0 t1 step} {
    set previous {}
    set intervals 0
    set cut 0
    foreach time $times {
        if {$time < $t0 || $time > $t1} continue
        if {$previous ne ""} {
            incr intervals
            if {abs($time - $previous - $step) > 0.01 * $step} {
                incr cut
            }
        }
        set previous $time
    }
    if {$intervals < 2} {
        error "tones: no samples between $t0 and $t1"
    }
    if {$cut > 0.01 * $intervals} {
        error "tones: $cut of $intervals steps between $t0 and $t1 are not $step s, so the bins are not exact"
    }
    return $cut
}

# Amplitude of a signal at one frequency, by a DFT over a window that holds a
# whole number of its periods (rf::fundamental serves at any frequency)
proc tones::amplitude {times values freq t0 t1} {
    rf::fundamental $times $values $freq $t0 $t1
}

# Fundamental at 2.44 GHz and the products at 2.40 and 2.52 GHz over one
# window. The gain is the load voltage over half the EMF, as in the ac bench.
proc tones::two_tone {times out t0 t1 pin_dbm} {
    set fund [amplitude $times $out 2.44e9 $t0 $t1]
    set lower [amplitude $times $out 2.40e9 $t0 $t1]
    set upper [amplitude $times $out 2.52e9 $t0 $t1]
    set fund_dbm [load_dbm $fund]
    set im3_dbm [load_dbm $lower]
    dict create \
        gain_db [rf::db20 [expr {$fund / ([emf $pin_dbm] / 2.0)}]] \
        fund_dbm $fund_dbm im3_dbm $im3_dbm im3_upper_dbm [load_dbm $upper] \
        iip3_dbm [expr {$pin_dbm + ($fund_dbm - $im3_dbm) / 2.0}]
}

# Phasor {re im} of a signal at one frequency, with cos(2 pi f t) as the
# reference (rf::phasor)
proc tones::phasor {times values freq t0 t1} {
    rf::phasor $times $values $freq $t0 $t1
}

# Phase of one phasor against another, in degrees within (-180, 180]
proc tones::phase_deg {phasor reference} {
    lassign $phasor a b
    lassign $reference c d
    set degrees [expr {(atan2($b, $a) - atan2($d, $c)) * 180.0 / acos(-1.0)}]
    while {$degrees > 180.0} {set degrees [expr {$degrees - 360.0}]}
    while {$degrees <= -180.0} {set degrees [expr {$degrees + 360.0}]}
    return $degrees
}
