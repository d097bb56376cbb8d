# tran_post.tcl: gains after settling, power, settling and the steering hazards
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set vdd [rf::finite $env(SIGNOFF_VDD) SIGNOFF_VDD]
set f0 2.44e9
set emf_peak 6.3246e-3
set steady_end 20e-9
set toggles {25e-9 175e-9}
set end 325e-9

# One table a run. Each must end where its readings assume.
proc read_run {name until} {
    global folder
    set table [rf::read_table [file join $folder $name]]
    set times [rf::column $table time]
    rf::check_band $times 0 $until
    if {[lindex $times end] > $until * (1 + 1e-9)} {
        error "tran: $name ends at [lindex $times end] s, not at $until s"
    }
    return $table
}

# The steady runs must hold their gain level throughout.
proc check_level {table name level} {
    set levels [rf::column $table v(level)]
    set worst [expr {max(abs([rf::worst $levels max] - $level), abs([rf::worst $levels min] - $level))}]
    if {$worst > 1e-3} {
        error "tran: $name has its gain level $worst V away from $level V"
    }
}

# Each reading spans the last 24 periods before a toggle or the end.
set window [expr {24 / $f0}]

proc gain_before {table until} {
    global f0 emf_peak window
    set times [rf::column $table time]
    set amplitude [rf::fundamental $times [rf::column $table v(out)] $f0 [expr {$until - $window}] $until]
    rf::db20 [expr {$amplitude / ($emf_peak / 2)}]
}

# high and low gain from the operating point, 6 ps
set high [read_run tran_hg.txt $steady_end]
set low [read_run tran_lg.txt $steady_end]
check_level $high tran_hg.txt $vdd
check_level $low tran_lg.txt 0.0
set first [gain_before $high $steady_end]
rf::emit gain_hg_first_db $first
rf::emit gain_lg_db [gain_before $low $steady_end]

set times [rf::column $high time]
set current [rf::mean $times [rf::column $high supply] [expr {$steady_end - $window}] $steady_end]
rf::emit power_hg_mw [expr {$vdd * $current * 1e3}]

# High gain after both toggles. The toggle run's own offset cancels in the
# difference, which is added to the 6 ps reading.
set toggled [read_run tran.txt $end]
set return [expr {[gain_before $toggled $end] - [gain_before $toggled [lindex $toggles 0]]}]
rf::emit gain_hg_return_db $return
rf::emit gain_hg_db [expr {$first + $return}]

# settling to 0.1 dB, vcas droop and M1's least headroom after each toggle
set times [rf::column $toggled time]
set out [rf::column $toggled v(out)]
set vcas [rf::column $toggled vcas]
set settle 0.0
set droop 0.0
set margin Inf
foreach toggle $toggles next [list [lindex $toggles 1] $end] {
    set settle [expr {max($settle, [rf::settle $times $out $f0 $toggle $next 0.1])}]
    set before [rf::at $times $vcas $toggle]
    foreach time $times level $vcas headroom [rf::column $toggled margin] {
        if {$time < $toggle || $time > $next} continue
        set droop [expr {max($droop, $before - $level)}]
        set margin [expr {min($margin, $headroom)}]
    }
}
rf::emit settle_ns [expr {$settle * 1e9}]
rf::emit vcas_droop_mv [expr {$droop * 1e3}]
rf::emit x_margin_mv [expr {$margin * 1e3}]
