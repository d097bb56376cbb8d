# two_tone_post.tcl: fundamental, third-order products and IIP3 of each mode
source [file join [file dirname [info script]] tones.tcl]

set folder $env(SIGNOFF_DIR)
set beat 25e-9
set step 4e-12

foreach mode {hg lg} {
    set table [rf::read_table [file join $folder tones_$mode.txt]]
    set times [rf::column $table time]
    set source [rf::column $table v(src)]
    set out [rf::column $table v(out)]
    set end [lindex $times end]
    set start [expr {$end - $beat}]
    set before [expr {$start - $beat}]
    tones::check_step $times $before $end $step

    # available power per tone, from the EMF as simulated
    set pin [tones::available_dbm [tones::amplitude $times $source 2.44e9 $start $end]]
    set other [tones::available_dbm [tones::amplitude $times $source 2.48e9 $start $end]]
    if {abs($pin - $other) > 0.01} {
        error "two_tone_post: the tones differ, $pin and $other dBm"
    }

    # last beat period, and the one before it for the drift
    set reading [tones::two_tone $times $out $start $end $pin]
    set earlier [tones::two_tone $times $out $before $start $pin]

    rf::emit pin_${mode}_dbm $pin
    rf::emit gain_${mode}_db [dict get $reading gain_db]
    rf::emit fund_${mode}_dbm [dict get $reading fund_dbm]
    rf::emit im3_${mode}_dbm [dict get $reading im3_dbm]
    rf::emit im3_upper_${mode}_dbm [dict get $reading im3_upper_dbm]
    rf::emit iip3_${mode}_dbm [dict get $reading iip3_dbm]
    rf::emit iip3_drift_${mode}_db [expr {[dict get $reading iip3_dbm] - [dict get $earlier iip3_dbm]}]
}
