# Deck pieces for the model's block runs

namespace eval blocks {}

# Package and bench supply as benches/fixture.sp has them, for the pins that
# a run uses, with the copy's suffix on every node
proc blocks::package_text {pins {suffix ""}} {
    set text "Vsupply$suffix supply$suffix 0 {vdd}\n"
    foreach pin $pins {
        switch -- $pin {
            vdd {
                append text "Lbond$suffix supply$suffix bond$suffix {lbond_vdd}\n"
                append text "Rbond$suffix bond$suffix vdd$suffix {rbond_vdd}\n"
            }
            vss {
                append text "Lgnd$suffix vss$suffix gnd_in$suffix {lbond_gnd}\n"
                append text "Rgnd$suffix gnd_in$suffix 0 {rbond_gnd}\n"
            }
            vss_out {
                append text "Lgnd_out$suffix vss_out$suffix gnd_out$suffix {lbond_gnd}\n"
                append text "Rgnd_out$suffix gnd_out$suffix 0 {rbond_gnd}\n"
            }
            default {
                error "blocks: no package for pin \"$pin\""
            }
        }
    }
    return $text
}

# An admittance {G B} at one frequency as a lumped load from node to ground:
# a conductance beside a capacitance, or an inductance where B is negative.
# The conductance is a VCCS because the follower's is negative. 100 nF in
# series keeps the load off the DC bias. 1 F there would read 0.1 % off, as
# ngspice loses digits beside an admittance 1e13 times the load's.
proc blocks::lumped_load {name node ground admittance frequency} {
    if {[llength $admittance] != 2} {
        error "blocks: admittance of $name is not {G B}: \"$admittance\""
    }
    set g [rf::finite [lindex $admittance 0] "conductance of $name"]
    set b [rf::finite [lindex $admittance 1] "susceptance of $name"]
    set frequency [rf::finite $frequency "frequency"]
    if {$frequency <= 0} {
        error "blocks: frequency must be positive, got $frequency"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set inner ${name}_load
    set text "Cblock_$name $node $inner 100n\n"
    append text [format "G%s %s %s %s %s %.9e\n" $name $inner $ground $inner $ground $g]
    if {$b >= 0} {
        append text [format "C%s %s %s %.9e\n" $name $inner $ground [expr {$b / $omega}]]
    } else {
        append text [format "L%s %s %s %.9e\n" $name $inner $ground [expr {-1.0 / ($omega * $b)}]]
    }
    return $text
}

# Complex vectors of an ac run, written as re and im columns
proc blocks::ac_columns {file vectors} {
    if {[llength $vectors] == 0} {
        error "blocks: no vectors for $file"
    }
    set text ""
    set columns {}
    foreach vector $vectors {
        append text "let ${vector}_re = real($vector)\nlet ${vector}_im = imag($vector)\n"
        lappend columns ${vector}_re ${vector}_im
    }
    append text "wrdata $file $columns\n"
    return $text
}

# The value of the tank wire estimate in the lna cell's text
proc blocks::tank_wire {text} {
    set lines [regexp -all -inline -line {^\s*Cw_tank\s.*$} $text]
    if {[llength $lines] != 1} {
        error "blocks: the lna cell holds [llength $lines] Cw_tank lines, 1 expected"
    }
    if {![regexp {^\s*Cw_tank\s+tank\s+vss\s+(\S+)\s*$} [lindex $lines 0] -> value]} {
        error "blocks: Cw_tank is not from tank to vss: \"[string trim [lindex $lines 0]]\""
    }
    return $value
}

# Trim calibration at the head of a control block: a one-point ac run at
# 2.44 GHz for each of the eight codes, keeping the code that gives output
# its largest magnitude. sources holds one format per copy, such as
# v.xwhole.vtrim%d, the first copy being the one calibrated, and every copy
# takes its code. The running best lives in the const plot, because a let
# vector otherwise belongs to the last analysis. The calibration's plots are
# destroyed, so the runs that follow number from 1, and const.trim_code holds
# the code.
proc blocks::calibration {sources output high} {
    if {[llength $sources] == 0} {
        error "blocks: no trim sources to calibrate"
    }
    foreach format $sources {
        if {[string first %d $format] < 0} {
            error "blocks: trim source \"$format\" has no %d for its bit"
        }
    }
    set high [rf::finite $high "trim level"]
    set first [lindex $sources 0]
    set text "setplot const\nlet best_gain = -1000\nlet trim_code = 0\n"
    foreach bit {0 1 2} {
        append text "let best_level$bit = 0\n"
    }
    append text "foreach b2 0 1\nforeach b1 0 1\nforeach b0 0 1\n"
    foreach bit {0 1 2} {
        append text "let level$bit = \$b$bit * $high\n"
        append text "alter [format $first $bit] dc=\$&level$bit\n"
    }
    append text "ac lin 1 2.44g 2.44g\nlet gain = db($output)\n"
    append text "if gain > const.best_gain\nlet const.best_gain = gain\n"
    append text "let const.trim_code = 4 * \$b2 + 2 * \$b1 + \$b0\n"
    foreach bit {0 1 2} {
        append text "let const.best_level$bit = level$bit\n"
    }
    append text "end\nend\nend\nend\n"
    foreach bit {0 1 2} {
        append text "let level$bit = const.best_level$bit\n"
        foreach format $sources {
            append text "alter [format $format $bit] dc=\$&level$bit\n"
        }
    }
    append text "destroy all\n"
    return $text
}
