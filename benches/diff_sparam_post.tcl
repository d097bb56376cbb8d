# diff_sparam_post.tcl: band match, and K and |delta| of the differential and common modes
set here [file dirname [info script]]
source [file join $here .. measure rf.tcl]
source [file join $here .. measure mixed.tcl]

set folder $env(SIGNOFF_DIR)

foreach mode {hg lg} {
    # match over 2.40 to 2.48 GHz
    set match [rf::read_table [file join $folder match_$mode.txt] 33]
    set magnitudes [lmap re [rf::column $match s11_re] im [rf::column $match s11_im] {
        rf::db20 [rf::cabs [list $re $im]]
    }]
    rf::emit s11_${mode}_db [rf::band_worst [rf::column $match frequency] $magnitudes 2.40e9 2.48e9 max]

    # differential two-port over 0.1 to 10 GHz, renormalised to 50 ohm
    set ports [rf::read_table [file join $folder threeport_$mode.txt] 281]
    set differential [mixed::differential_table $ports 50.0]
    set stability [rf::stability $differential 0.1e9 10e9]
    rf::emit k_min_$mode [dict get $stability k_min]
    rf::emit delta_max_$mode [dict get $stability delta_max]

    # The follower pair on the secondary can turn negative above 10 GHz, so the
    # sweep runs on to 14 GHz.
    set stability [rf::stability $differential 0.1e9 14.1e9]
    rf::emit k_min_wide_$mode [dict get $stability k_min]
    rf::emit delta_max_wide_$mode [dict get $stability delta_max]

    # common mode of the output pair, from the same three-port
    set stability [rf::stability [mixed::common_table $ports 50.0] 0.1e9 14.1e9]
    rf::emit k_min_cm_$mode [dict get $stability k_min]
    rf::emit delta_max_cm_$mode [dict get $stability delta_max]
}
