# sweep_post.tcl: plot data for gain, S11 and noise figure, and their values at 2.44 GHz
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set temp_c [rf::finite $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set f0 2.44e9

# response, 0.1 to 10 GHz
set table [rf::read_table [file join $folder response.txt] 991]
set freqs [rf::column $table frequency]
rf::check_band $freqs 0.1e9 10e9
set names {gain_hg_db gain_lg_db s11_hg_db s11_lg_db}
foreach name $names {
    set column($name) [rf::column $table $name]
    rf::emit $name [rf::at $freqs $column($name) $f0]
}
set data [open [file join $folder response.dat] w]
puts $data "# frequency_ghz $names"
foreach freq $freqs a $column(gain_hg_db) b $column(gain_lg_db) c $column(s11_hg_db) d $column(s11_lg_db) {
    puts $data [format "%.4f %.4f %.4f %.4f %.4f" [expr {$freq / 1e9}] $a $b $c $d]
}
close $data
foreach mode {hg lg} {
    set gains [rf::column $table gain_${mode}_db]
    set peak [rf::worst $gains max]
    rf::emit peak_${mode}_ghz [expr {[lindex $freqs [lsearch -real -exact $gains $peak]] / 1e9}]
}

# noise figure, 1 to 4 GHz, the source referred to 290 K
set figures {}
foreach mode {hg lg} {
    set table [rf::read_table [file join $folder noise_$mode.txt] 151]
    set freqs [rf::column $table frequency]
    rf::check_band $freqs 1e9 4e9
    dict set figures $mode [lmap total [rf::column $table onoise_spectrum] source [rf::column $table onoise_rs_$mode] {
        rf::noise_figure $total $source $temp_c
    }]
    rf::emit nf_${mode}_db [rf::at $freqs [dict get $figures $mode] $f0]
}
set data [open [file join $folder noise.dat] w]
puts $data "# frequency_ghz nf_hg_db nf_lg_db"
foreach freq $freqs hg [dict get $figures hg] lg [dict get $figures lg] {
    puts $data [format "%.4f %.4f %.4f" [expr {$freq / 1e9}] $hg $lg]
}
close $data
