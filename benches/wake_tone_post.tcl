# wake_tone_post.tcl: when the tone at rf_out comes within 0.5 dB (and 0.1 dB) of its end value
source [file join [file dirname [info script]] .. measure rf.tcl]

set table [rf::read_table [file join $env(SIGNOFF_DIR) wake_tone.txt]]
set times [rf::column $table time]
set end 7.05e-6
rf::check_band $times 0 $end
if {[lindex $times end] > $end * (1 + 1e-9)} {
    error "wake_tone: the run ends at [lindex $times end] s, not at $end s"
}

# en rises at 50 ns, through a 1 ns edge
set out [rf::column $table v(out)]
foreach tolerance {0.5 0.1} name {wake_tone_us wake_tone_0p1db_us} {
    rf::emit $name [expr {1e6 * [rf::settle $times $out 2.44e9 50e-9 $end $tolerance]}]
}
