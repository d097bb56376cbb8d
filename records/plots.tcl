# plots.tcl: datasheet plots of the extracted core, at tt but for the trim's at ss_hot, drawn by gnuplot into doc/

cd [file join [file dirname [info script]] ..]
source records/runs.tcl

set config records/lna.toml
set out build/records/plots
set data $out/data
set doc doc
set compression_levels {-40 -30 -25 -20 -17 -14 -11 -8 -5 -2 1}
set two_tone_levels {-50 -40 -30 -25 -20 -15}
set reference -40
set pictures {lna_response lna_noise lna_compression lna_two_tone lna_wake lna_trim}

# With the argument wake or trim, only that curve is run and drawn.
if {$argv ni {"" wake trim}} {
    error "plots: the only arguments are wake and trim, got \"$argv\""
}
set only $argv
if {$only ne ""} {
    set pictures lna_$only
}

# The footnotes name the extracted core, so every run must have used it.
proc extracted {result} {
    if {"lna_core" ni [dict get $result extracted]} {
        error "plots: [dict get $result command] did not extract lna_core (log in [dict get $result log])"
    }
    return $result
}

# The pictures are removed only once every run has finished, so a run that
# fails leaves the committed ones in place. Each script comes with its settings.
proc draw {scripts} {
    global doc pictures started
    foreach name $pictures {
        file delete $doc/$name.png
    }
    foreach {script settings} $scripts {
        exec gnuplot -e $settings $script 2>@1
    }
    foreach name $pictures {
        set path $doc/$name.png
        if {![file isfile $path] || [file size $path] == 0} {
            error "plots: gnuplot wrote no $path"
        }
        if {[file size $path] > 60 * 1024} {
            error "plots: $path is larger than 60 kB"
        }
        puts [format "plots: %s, %.1f kB" $path [expr {[file size $path] / 1024.0}]]
    }
    puts [format "plots: %.1f minutes" [expr {([clock seconds] - $started) / 60.0}]]
}

set started [clock seconds]
file mkdir $data
set wake_settings "data='$data'; doc='$doc'"

# high gain at ss_hot, at tt's code and calibrated
set trim [extracted [runs::simulate $config trim $out/trim -corner ss_hot]]
foreach name {trim_before trim_after} {
    set path [file join $out/trim spec trim ss_hot $name.txt]
    if {![file isfile $path]} {
        error "plots: $path was not written"
    }
    file copy -force $path $data
}
set trim_settings "data='$data'; doc='$doc'; code=[runs::figure $trim {} trim_code]"
if {$only eq "trim"} {
    draw [list records/trim.gp $trim_settings]
    exit
}

# bias settling after en rises
set wake [extracted [runs::simulate $config wake $out/wake]]
set path [file join $out/wake spec wake tt wake.dat]
if {![file isfile $path]} {
    error "plots: $path was not written"
}
file copy -force $path $data

if {$only eq "wake"} {
    draw [list records/wake.gp $wake_settings]
    exit
}

# gain, match and noise against frequency
set sweep [extracted [runs::simulate $config sweep $out/sweep]]
foreach name {response noise} {
    set path [file join $out/sweep spec sweep tt $name.dat]
    if {![file isfile $path]} {
        error "plots: $path was not written"
    }
    file copy -force $path $data
}

# one tone at each level
set compression [extracted [runs::simulate $config compression $out/compression -j 2 --at pin_dbm=[join $compression_levels ,]]]
set stream [open $data/compression.dat w]
puts $stream "# pin_dbm gain_hg_db gain_lg_db"
set gains {}
foreach level $compression_levels {
    set label pin_dbm=[format %.1f $level]
    set pin [runs::figure $compression $label pin_hg_dbm]
    set line [list $pin]
    foreach mode {hg lg} {
        set gain [runs::figure $compression $label gain_${mode}_db]
        dict lappend gains $mode [list $pin $gain]
        lappend line $gain
    }
    puts $stream [join $line]
}
close $stream

# Input 1 dB compression point, interpolated between the levels around it
proc p1db {points} {
    set small [lindex $points 0 1]
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous x0 y0
        lassign $point x1 y1
        if {$y1 <= $small - 1.0} {
            return [expr {$x0 + ($small - 1.0 - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    error "plots: the gain never falls by 1 dB up to [lindex $points end 0] dBm"
}

# two tones at each level
set two_tone [extracted [runs::simulate $config two_tone $out/two_tone -j 2 --at pin_dbm=[join $two_tone_levels ,]]]
set stream [open $data/two_tone.dat w]
puts $stream "# pin_dbm fund_hg_dbm im3_hg_dbm fund_lg_dbm im3_lg_dbm"
foreach level $two_tone_levels {
    set label pin_dbm=[format %.1f $level]
    set line [list [runs::figure $two_tone $label pin_hg_dbm]]
    foreach mode {hg lg} {
        lappend line [runs::figure $two_tone $label fund_${mode}_dbm] [runs::figure $two_tone $label im3_${mode}_dbm]
    }
    puts $stream [join $line]
}
close $stream

# The extrapolations start at the reference level, in the 3:1 region.
set label pin_dbm=[format %.1f $reference]
set settings [list data='$data' doc='$doc' reference=$reference]
foreach mode {hg lg} {
    set fund [runs::figure $two_tone $label fund_${mode}_dbm]
    set im3 [runs::figure $two_tone $label im3_${mode}_dbm]
    lappend settings fund_$mode=$fund im3_$mode=$im3 \
        iip3_$mode=[expr {$reference + ($fund - $im3) / 2.0}] \
        gain_$mode=[lindex [dict get $gains $mode] 0 1] \
        p1db_$mode=[p1db [dict get $gains $mode]] \
        nf_$mode=[runs::figure $sweep "" nf_${mode}_db]
}

# pictures
draw [list records/plots.gp [join $settings "; "] records/wake.gp $wake_settings records/trim.gp $trim_settings]
