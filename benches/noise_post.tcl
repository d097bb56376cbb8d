# noise_post.tcl: noise figure referred to 290 K, and each device's share
source [file join [file dirname [info script]] .. measure rf.tcl]

set folder $env(SIGNOFF_DIR)
set temp_c [rf::finite $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set f0 2.44e9

# An extracted cell comes as numbered devices, so they are summed by kind and
# nets (every finger of M1, for example, as nfet_01v8 gate gate, source and x),
# under the name of the instance that holds the cell. In the core, M1 is an
# nfet on the gate net, a cascode is another transistor with its drain or
# source on tank or x, and the rest is core bias. A drawn follower belongs to
# the followers, by the block rules below.
set extracted {}
set instances {}
set netlists [list [file join $folder cells.spice] [file join $folder run.sp]]
foreach netlist $netlists {
    if {![file exists $netlist]} continue
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set cell ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
        } elseif {[regexp {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^(x\d+)\s+(.*?)\s*sky130_fd_pr__(\S+)} $line -> device nets model]} {
            lassign $nets drain gate source
            set block ""
            if {$cell eq "lna_core"} {
                set block "core bias"
                if {[string match nfet* $model] && $gate eq "gate"} {
                    set block M1
                } elseif {[string match *fet* $model] && ($drain in {tank x} || $source in {tank x})} {
                    set block cascodes
                }
            }
            set nets [lrange $nets 0 1]
            if {[string match *fet* $model]} {
                set nets "gate $gate, [join [lsort [list $drain $source]] { and }]"
            }
            dict set extracted $cell [string tolower $device] \
                [dict create nets $nets model $model block $block]
        }
    }
}
foreach netlist $netlists {
    if {![file exists $netlist]} continue
    set channel [open $netlist]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^(x\S+)\s.*\s(\S+)\s*$} $line -> instance cell]
                && [dict exists $extracted $cell]} {
            dict set instances [string tolower $instance] $cell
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
    if {$mode eq "hg"} {
        foreach edge {2400 2480} {
            set edge_total [rf::at $freqs [rf::column $table onoise_spectrum] ${edge}e6]
            set edge_source [rf::at $freqs [rf::column $table onoise_rs_$mode] ${edge}e6]
            rf::emit nf_${edge}_db [rf::noise_figure $edge_total $edge_source $temp_c]
        }
    }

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

        # An x<digits> right under an instance of an extracted cell is one of its
        # devices. Its kind must agree, because a kit resistor may hold an x0 of
        # its own.
        set block ""
        set path [split $device .]
        for {set i 0} {$i < [llength $path] - 1} {incr i} {
            lassign [lrange $path $i $i+1] instance number
            if {![dict exists $instances $instance]} continue
            set cell [dict get $instances $instance]
            if {[dict exists $extracted $cell $number]
                    && [string match $kind [dict get $extracted $cell $number model]]} {
                set found [dict get $extracted $cell $number]
                set block [dict get $found block]
                if {$block eq ""} {
                    set block [block_of [join [lrange $path 0 $i+1] .] $rules]
                }
                set device "[string range $instance 1 end] [dict get $found model] [dict get $found nets]"
            }
            break
        }
        if {$block eq ""} {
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
