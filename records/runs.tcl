# signoff sim runs, at tt unless told, and the figures that they print

namespace eval runs {}

# A command's exit code (-1 when it did not exit) and output, kept in a log
proc runs::logged {command log} {
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code -1
        }
    }
    set stream [open $log w]
    puts $stream $output
    close $stream
    return [list $code $output]
}

# One signoff sim of one bench at tt, or at the corner that a leading
# "-corner NAME" in args gives. The result holds, for each run, its label
# (the --at setting, empty without one) and the figures that it printed, the
# rows that it judged and the netlists that signoff names. A run that printed
# no figure, or a failed command, is an error that names the log. A missed row
# makes signoff exit with 1, which is no error here.
proc runs::simulate {config bench out args} {
    set corner tt
    if {[lindex $args 0] eq "-corner"} {
        set corner [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out {*}$args]
    puts "records: [join $command]"
    file mkdir [file dirname $out]
    lassign [logged $command $out.log] code output

    set result [dict create command [join $command] log $out.log runs {} rows {} source "" \
        extracted [lsort [glob -nocomplain -type d -tails -directory [file join $out cells] *]]]
    set problems {}
    foreach line [split $output \n] {
        if {[regexp "^$bench ${corner}(?: (\\S+))?: (.*)$" $line -> label summary]} {
            regsub { and [0-9]+ more$} $summary {} summary
            set figures {}
            foreach part [split $summary ,] {
                if {[regexp {^\s*(\w+)=(\S+)$} $part -> name value] && [string is double -strict $value]} {
                    dict set figures $name $value
                }
            }
            if {![dict size $figures]} {
                lappend problems "$bench [string trim "$corner $label"]: $summary"
            }
            dict set result runs $label $figures
        } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status text]} {
            dict lappend result rows [list $name $status $text]
        } elseif {[regexp {^Not a sign-off\. (.*); runs in } $line -> source]} {
            dict set result source $source
        }
    }
    # The summary line rounds to five digits and leaves out the figures past
    # its thirtieth ("and 4 more"), so the figures are taken again from each
    # run's post.log, or command.log for a command bench, which must agree
    # with it.
    dict for {label figures} [dict get $result runs] {
        set folder [file join $out spec $bench [string map {= _ " " _} [string trim "$corner $label"]]]
        set paths [glob -nocomplain -type f [file join $folder post.log] [file join $folder command.log]]
        if {![llength $paths]} continue
        set path [lindex $paths 0]
        set stream [open $path]
        set lines [split [read $stream] \n]
        close $stream
        foreach line $lines {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} continue
            if {[dict exists $figures $name]} {
                set printed [dict get $figures $name]
                if {abs($value - $printed) > 1e-4 * max(abs($printed), 1e-30)} {
                    lappend problems "$name reads $value in $path but $printed on the summary line"
                }
            }
            dict set result runs $label $name $value
        }
    }
    if {![dict size [dict get $result runs]]} {
        lappend problems "no run of $bench printed a line"
    }
    set missed [llength [lsearch -all -index 1 -glob [dict get $result rows] missed*]]
    if {$code != 0 && !($code == 1 && $missed)} {
        lappend problems "signoff sim exited with $code"
    }
    if {[llength $problems]} {
        set last [lindex [lsearch -all -inline -not -exact [split [string trim $output] \n] ""] end]
        error "[join $problems {; }], last line \"$last\" (log in $out.log)"
    }
    return $result
}

# A figure of one run, which must have been printed
proc runs::figure {result label name} {
    set runs [dict get $result runs]
    if {![dict exists $runs $label $name]} {
        error "[dict get $result command] printed no $name[expr {$label eq "" ? "" : " at $label"}] (log in [dict get $result log])"
    }
    return [dict get $runs $label $name]
}

# Where the figures come from, in words
proc runs::origin {result} {
    set parts {}
    if {[llength [dict get $result extracted]]} {
        lappend parts "the extracted layout of [join [dict get $result extracted] { and }]"
    }
    if {[regexp {^Schematic of (.*)$} [dict get $result source] -> cells]} {
        set cells [split [string map {", " ,} $cells] ,]
        if {[llength $cells] > 1} {
            set cells "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end]"
        }
        lappend parts "the schematics of $cells"
    }
    if {![llength $parts]} {
        error "[dict get $result command] named no netlist (log in [dict get $result log])"
    }
    join $parts " and "
}
