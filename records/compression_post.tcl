# compression_post.tcl: gain, phase and output power of one tone in each mode
source [file join [file dirname [info script]] tones.tcl]

set folder $env(SIGNOFF_DIR)
set window 25e-9

foreach mode {hg lg} {
    set table [rf::read_table [file join $folder tone_$mode.txt]]
    set times [rf::column $table time]
    set out [rf::column $table v(out)]
    set end [lindex $times end]
    set start [expr {$end - $window}]
    set before [expr {$start - $window}]

    set source [rf::column $table v(src)]
    set emf [tones::amplitude $times $source 2.44e9 $start $end]
    set fund [tones::amplitude $times $out 2.44e9 $start $end]
    set gain [rf::db20 [expr {$fund / ($emf / 2.0)}]]
    set earlier [rf::db20 [expr {[tones::amplitude $times $out 2.44e9 $before $start] / ($emf / 2.0)}]]

    rf::emit pin_${mode}_dbm [tones::available_dbm $emf]
    rf::emit gain_${mode}_db $gain
    rf::emit pout_${mode}_dbm [tones::load_dbm $fund]
    rf::emit gain_drift_${mode}_db [expr {$gain - $earlier}]

    # phase of the output against the EMF, for AM-PM
    rf::emit phase_${mode}_deg [tones::phase_deg [tones::phasor $times $out 2.44e9 $start $end] \
        [tones::phasor $times $source 2.44e9 $start $end]]
}
