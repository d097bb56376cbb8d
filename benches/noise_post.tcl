# noise_post.tcl: noise figure referred to 290 K, and each device's share
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set temp_c [rf::finite $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set f0 2.44e9

# An extracted core comes as numbered devices, so they are summed by kind and
# nets (every finger of M1, for example, as nfet_01v8 gate gate, source and x).
# Each also gets its block. M1 is an nfet on the gate net, a cascode is another
# transistor with its drain or source on tank or x, and the rest is core bias.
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
            set block "core bias"
            if {[string match *fet* $model]} {
                set label "core $model gate $gate, [join [lsort [list $drain $source]] { and }]"
                if {[string match nfet* $model] && $gate eq "gate"} {
                    set block M1
                } elseif {$drain in {tank x} || $source in {tank x}} {
                    set block cascodes
                }
            }
            dict set extracted [string tolower $device] \
                [dict create label $label model $model block $block]
        }
    }
    close $channel
}

# whole devices of this mode's copy, with their kind
# An unknown column stops the script, so that no device is dropped unseen.
proc device_of {name mode} {
    if {$name in {frequency inoise_spectrum onoise_spectrum}
            || [regexp {^onoise_rs_(hg|lg)(_1overf|_thermal)?$} $name]} {
        return
    }
    if {[regexp {^onoise\.m\.(x[^.]+)\.(\S+)\.msky130_fd_pr__([^.]+)(\.[^.]+)?$} $name -> half device kind part]} {
        set whole [expr {$part eq ""}]
    } elseif {[regexp {^onoise_r\.(x[^.]+)\.(\S+)$} $name -> half device]} {
        set kind res_*
        set whole [expr {![regexp {_(1overf|thermal)$} $device]}]
    } elseif {[regexp {^onoise_d\.(x[^.]+)\.(\S+)\.dsky130_fd_pr__(\S+)$} $name -> half device kind]} {
        set whole [expr {![regexp {_(1overf|id|rs)$} $kind]}]
    } else {
        error "noise_post: cannot parse the share vector \"$name\""
    }
    if {$half ni {xhg xlg}} {
        error "noise_post: share vector \"$name\" is in neither half, xhg or xlg"
    }
    if {$half ne "x$mode" || !$whole} {
        return
    }
    return [list $device $kind]
}

# blocks by instance name, at any depth
# A device of the bench itself, under no instance, is part of the package.
set rules {
    "input network"      {xinput}
    "tank and balun"     {xload xbalun}
    followers            {xfollower* xrgate_p xrgate_n}
    "supply and package" {xdecap}
    protection           {xesd}
}

proc block_of {device rules} {
    set path [split $device .]
    if {[llength $path] == 1} {
        return "supply and package"
    }
    set found {}
    foreach instance [lrange $path 0 end-1] {
        dict for {block patterns} $rules {
            foreach pattern $patterns {
                if {[string match $pattern $instance]} {
                    lappend found $block
                }
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] == 0} {
        error "noise_post: no block rule places $device"
    } elseif {[llength $found] > 1} {
        error "noise_post: $device falls in more than one block: [join $found {, }]"
    }
    return [lindex $found 0]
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
    set blocks [dict create "input network" 0.0 M1 0.0 cascodes 0.0 \
        "core bias" 0.0 "tank and balun" 0.0 followers 0.0 "supply and package" 0.0 \
        protection 0.0]
    dict for {name values} $shares {
        set found [device_of $name $mode]
        if {$found eq ""} continue
        lassign $found device kind
        set power [expr {[rf::at [rf::column $shares frequency] $values $f0] ** 2}]

        # The first x<digits> on the path is a finger of the extracted core, under
        # any instance path. Its kind must agree, because a kit resistor
        # elsewhere may hold an x0 of its own.
        if {[regexp {(?:^|\.)(x\d+)(?:\.|$)} $device -> number]
                && [dict exists $extracted $number]
                && [string match $kind [dict get $extracted $number model]]} {
            set block [dict get $extracted $number block]
            set device [dict get $extracted $number label]
        } else {
            set block [block_of $device $rules]
        }
        dict incr count $device
        if {![dict exists $parts $device]} {dict set parts $device 0.0}
        dict set parts $device [expr {[dict get $parts $device] + $power / $reference}]
        dict set blocks $block [expr {[dict get $blocks $block] + $power / $reference}]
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

    puts "noise shares by block, $mode, as parts of F - 1:"
    set summed 0.0
    dict for {block part} $blocks {
        set summed [expr {$summed + $part}]
        puts [format "  %-48s %.4f" $block $part]
    }
    puts [format "  %-48s %.4f" "sum of blocks" $summed]
}
