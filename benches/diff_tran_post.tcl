# diff_tran_post.tcl: differential tone gain, power, and the margins of M1 and the sinks
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set vdd [rf::finite $env(SIGNOFF_VDD) SIGNOFF_VDD]
set f0 2.44e9
set emf_peak 6.3246e-3
set end 40e-9

# The deck writes v(out_p) - v(out_n) as out. A single output would read 6 dB low.
set table [rf::read_table [file join $folder tran.txt]]
set times [rf::column $table time]
rf::check_band $times 0 $end
set start [expr {$end - 24 / $f0}]

set out [rf::column $table out]
set amplitude [rf::fundamental $times $out $f0 $start $end]
rf::emit gain_hg_db [rf::db20 [expr {$amplitude / ($emf_peak / 2)}]]

# Ringing left from the kick, the largest line from 9 to 14 GHz against the
# tone. Lines are whole periods of the window, and the tone's own harmonics
# are skipped.
set width [expr {$end - $start}]
set ringing 0.0
for {set line [expr {int(ceil(9e9 * $width))}]} {$line <= int(floor(14e9 * $width))} {incr line} {
    if {$line % 24 == 0} continue
    set ringing [expr {max($ringing, [rf::fundamental $times $out [expr {$line / $width}] $start $end])}]
}
rf::emit ringing_db [rf::db20 [expr {max($ringing, 1e-12) / $amplitude}]]

set current [rf::mean $times [rf::column $table supply] $start $end]
rf::emit power_hg_mw [expr {$vdd * $current * 1e3}]

# least margins over the reading: M1, and each follower's sink
set first [lsearch -bisect -real $times $start]
foreach {figure column} {x_margin_mv margin sink_margin_p_mv sink_margin_p sink_margin_n_mv sink_margin_n} {
    rf::emit $figure [expr {[rf::worst [lrange [rf::column $table $column] $first end] min] * 1e3}]
}
