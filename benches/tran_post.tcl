# tran_post.tcl: gains after settling, power, settling and the steering hazards
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set vdd [rf::finite $env(SIGNOFF_VDD) SIGNOFF_VDD]
set f0 2.44e9
set emf_peak 6.3246e-3
set toggles {25e-9 175e-9}
set end 325e-9

set table [rf::read_table [file join $folder tran.txt]]
set times [rf::column $table time]
rf::check_band $times 0 $end
if {[lindex $times end] > $end * (1 + 1e-9)} {
    error "tran: the run ends at [lindex $times end] s, not at $end s as the toggles assume"
}
set out [rf::column $table v(out)]
set vcas [rf::column $table vcas]

# Each reading spans the last 24 periods before a toggle or the end.
set window [expr {24 / $f0}]

# gain before each toggle and before the end
proc gain_before {until} {
    global times out f0 emf_peak window
    set start [expr {$until - $window}]
    rf::db20 [expr {[rf::fundamental $times $out $f0 $start $until] / ($emf_peak / 2)}]
}
rf::emit gain_hg_first_db [gain_before [lindex $toggles 0]]
rf::emit gain_lg_db [gain_before [lindex $toggles 1]]
rf::emit gain_hg_db [gain_before $end]

# power from the mean supply current over the first high-gain reading
set until [lindex $toggles 0]
set current [rf::mean $times [rf::column $table supply] [expr {$until - $window}] $until]
rf::emit power_hg_mw [expr {$vdd * $current * 1e3}]

# settling to 0.1 dB, vcas droop and M1's least headroom after each toggle
set settle 0.0
set droop 0.0
set margin Inf
foreach toggle $toggles next [list [lindex $toggles 1] $end] {
    set settle [expr {max($settle, [rf::settle $times $out $f0 $toggle $next 0.1])}]
    set before [rf::at $times $vcas $toggle]
    foreach time $times level $vcas headroom [rf::column $table margin] {
        if {$time < $toggle || $time > $next} continue
        set droop [expr {max($droop, $before - $level)}]
        set margin [expr {min($margin, $headroom)}]
    }
}
rf::emit settle_ns [expr {$settle * 1e9}]
rf::emit vcas_droop_mv [expr {$droop * 1e3}]
rf::emit x_margin_mv [expr {$margin * 1e3}]
