# sparam_post.tcl: band match, Rollett K, |delta| and the input's worst case
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)

# match over 2.40 to 2.48 GHz
set match [rf::read_table [file join $folder match.txt] 33]
set freqs [rf::column $match frequency]
foreach mode {hg lg} {
    set magnitudes [lmap re [rf::column $match s11_${mode}_re] im [rf::column $match s11_${mode}_im] {
        rf::db20 [rf::cabs [list $re $im]]
    }]
    rf::emit s11_${mode}_db [rf::band_worst $freqs $magnitudes 2.40e9 2.48e9 max]
}

# two-ports over 0.1 to 10 GHz
set ports [rf::read_table [file join $folder twoport.txt] 199]
set freqs [rf::column $ports frequency]
foreach mode {hg lg} {
    set table [dict create frequency $freqs]
    foreach part {s11 s12 s21 s22} {
        foreach side {re im} {
            dict set table ${part}_$side [rf::column $ports ${part}_${side}_$mode]
        }
    }
    set stability [rf::stability $table 0.1e9 10e9]
    rf::emit k_min_$mode [dict get $stability k_min]
    rf::emit delta_max_$mode [dict get $stability delta_max]

    # Re(Zin) = 50 Re((1 + S11) / (1 - S11)) with port 2 in 50 ohm
    set peaks {}
    set resistances {}
    foreach re [dict get $table s11_re] im [dict get $table s11_im] {
        set s11 [rf::complex $re $im]
        lappend peaks [rf::cabs $s11]
        set ratio [rf::cdiv [rf::cadd {1 0} $s11] [rf::csub {1 0} $s11]]
        lappend resistances [expr {50.0 * [lindex $ratio 0]}]
    }
    rf::emit s11_peak_$mode [rf::band_worst $freqs $peaks 0.1e9 10e9 max]
    rf::emit rin_min_${mode}_ohm [rf::band_worst $freqs $resistances 0.1e9 10e9 min]
}
