# noise_post.tcl: noise figure referred to 290 K, and each device's share
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set temp_c [rf::finite $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set f0 2.44e9

# An extracted core comes as numbered devices, so they are summed by kind and
# nets (every finger of M1, for example, as nfet_01v8 gate gate, source and x).
set extracted {}
set cells [file join $folder cells.spice]
if {[file exists $cells]} {
    set channel [open $cells]
    set inside 0
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            set inside [expr {$cell eq "lna_core"}]
        } elseif {$inside && [regexp -nocase {^(x\d+)\s+(.*?)\s*sky130_fd_pr__(\S+)} $line -> device nets model]} {
            lassign $nets drain gate source
            set label "core $model [lrange $nets 0 1]"
            if {[string match *fet* $model]} {
                set label "core $model gate $gate, [join [lsort [list $drain $source]] { and }]"
            }
            dict set extracted [string tolower $device] $label
        }
    }
    close $channel
}

foreach mode {hg lg} {
    set table [rf::read_table [file join $folder noise_$mode.txt] 3]
    set freqs [rf::column $table frequency]
    set total [rf::at $freqs [rf::column $table onoise_spectrum] $f0]
    set source [rf::at $freqs [rf::column $table onoise_rs_$mode] $f0]
    rf::emit nf_${mode}_db [rf::noise_figure $total $source $temp_c]

    # Shares as parts of F - 1, with the source taken at 290 K as in the figure
    set reference [expr {$source ** 2 * 290.0 / ($temp_c + 273.15)}]
    set shares [rf::read_table [file join $folder shares_$mode.txt] 3]
    set parts {}
    set count {}
    dict for {name values} $shares {
        if {![regexp "^onoise\\.m\\.x$mode\\.(\\S+)\\.msky130_fd_pr__\[np\]fet_01v8$" $name -> device]
            && !([regexp "^onoise_r\\.x$mode\\.(\\S+)$" $name -> device] && ![regexp {_(1overf|thermal)$} $device])} continue
        set power [expr {[rf::at [rf::column $shares frequency] $values $f0] ** 2}]
        if {[regexp {^xdut\.xcore\.(x\d+)} $device -> number] && [dict exists $extracted $number]} {
            set device [dict get $extracted $number]
        }
        dict incr count $device
        if {![dict exists $parts $device]} {dict set parts $device 0.0}
        dict set parts $device [expr {[dict get $parts $device] + $power / $reference}]
    }
    set rows {}
    dict for {device part} $parts {
        set times [dict get $count $device]
        lappend rows [list [expr {$times > 1 ? "$device ($times)" : $device}] $part]
    }
    puts "noise shares at 2.44 GHz, $mode, as parts of F - 1:"
    set counted 0.0
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row device part
        set counted [expr {$counted + $part}]
        if {$part >= 0.001} {
            puts [format "  %-48s %.4f" $device $part]
        }
    }
    puts [format "  %-48s %.4f" "sum of devices" $counted]
    puts [format "  %-48s %.4f" "F - 1 from the totals" [expr {($total ** 2 - $source ** 2) / $reference}]]
}
