# Icarus runs of the LNA model, for the model bench and its tests

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable names {A1_HIGH A3_HIGH B3_HIGH F_HIGH A1_LOW A3_LOW B3_LOW F_LOW SAMPLE_RATE
        WAKE_NS SEED}
}

# Compiles the testbench with the given parameters into folder/lna_tb.vvp.
proc model::build {folder parameters} {
    variable here
    variable names
    set options {}
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "model: unknown parameter $name"
        }
        lappend options -P lna_tb.$name=[format %.12g [rf::finite $value $name]]
    }
    set program [file join $folder lna_tb.vvp]
    set log [file join $folder iverilog.log]
    file delete $program
    if {[catch {exec iverilog -g2012 -o $program {*}$options \
            [file join $here lna.sv] [file join $here lna_tb.sv] >& $log} message]} {
        error "model: iverilog failed ($message), see $log"
    }
    return $program
}

# Runs the compiled testbench once and returns the path of its table.
proc model::run {program name arguments} {
    set folder [file dirname $program]
    set path [file join $folder $name.txt]
    set log [file join $folder $name.log]
    file delete $path
    if {[catch {exec vvp -n $program {*}$arguments +out=$path >& $log} message]} {
        error "model: vvp failed for $name ($message), see $log"
    }
    return $path
}

# Two-tone sweep in one mode, levels in dBm per tone, evenly spaced
proc model::tones {program name high levels} {
    if {[llength $levels] < 2} {
        error "model: a two-tone sweep needs at least 2 levels"
    }
    set first [lindex $levels 0]
    set spacing [expr {[lindex $levels 1] - $first}]
    model::run $program $name [list +run=tones +gain=$high +first=$first \
        +spacing=$spacing +count=[llength $levels]]
}

# Noise run in one mode with no input
proc model::noise {program name high blocks} {
    model::run $program $name [list +run=noise +gain=$high +blocks=$blocks]
}

# One tone with en low for before_ns, then high for after_ns. A pulse of
# pulse_ns opens the low time, and unknown drives the rest of it as x.
proc model::wake {program name high before_ns after_ns {pulse_ns 0.0} {unknown 0}} {
    model::run $program $name [list +run=wake +gain=$high \
        +before=[rf::finite $before_ns before_ns] +after=[rf::finite $after_ns after_ns] \
        +pulse=[rf::finite $pulse_ns pulse_ns] +unknown=[expr {$unknown ? 1 : 0}]]
}
