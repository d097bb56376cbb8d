# diff_tran_post.tcl: differential tone gain, power and M1's margin in each half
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

set amplitude [rf::fundamental $times [rf::column $table out] $f0 $start $end]
rf::emit gain_hg_db [rf::db20 [expr {$amplitude / ($emf_peak / 2)}]]

set current [rf::mean $times [rf::column $table supply] $start $end]
rf::emit power_hg_mw [expr {$vdd * $current * 1e3}]

# least margin over the reading, each half
set least {}
foreach half {p n} {
    set margin [rf::worst [lrange [rf::column $table margin_$half] \
        [lsearch -bisect -real $times $start] end] min]
    rf::emit x_margin_${half}_mv [expr {$margin * 1e3}]
    lappend least $margin
}
rf::emit x_margin_mv [expr {[rf::worst $least min] * 1e3}]
