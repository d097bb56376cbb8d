# run.tcl: the whole LNA at the crossing corners, recorded in doc/crossings.rst

cd [file join [file dirname [info script]] ..]
source records/rst.tcl
source records/runs.tcl

set config crossings/lna.toml
set limits signoff/lna.limits.toml
set diff_config crossings/lna_diff.toml
set diff_limits signoff/lna_diff.limits.toml
set out build/crossings
set page doc/crossings.rst

set crossings {ff_hot_1v62 ss_cold_rc_low ff_cold_rc_high}
set skews {fs_cold sf_cold}
set locked {tt ss_hot ss_cold ff_cold}
set bond lbond_gnd=0.5n

set figures {
    ac {gain_hg_db gain_lg_db step_db step_supply_error_db step_no_bonds_db gain_2400_db gain_2480_db tilt_db centre_ghz trim_code}
    sparam {s11_hg_db s11_lg_db k_min_hg k_min_lg delta_max_hg delta_max_lg}
    noise {nf_hg_db nf_2400_db nf_2480_db nf_lg_db trim_code}
    tran {gain_hg_db gain_lg_db power_hg_mw settle_ns vcas_droop_mv x_margin_mv}
    follower {a_f_db}
}
set diff_figures {
    ac {gain_hg_db gain_lg_db step_db out_imbalance_db out_imbalance_skew_db out_phase_error_deg out_common_db gain_2400_db gain_2480_db tilt_db centre_ghz trim_code}
    sparam {s11_hg_db s11_lg_db k_min_hg k_min_lg delta_max_hg delta_max_lg k_min_wide_hg k_min_wide_lg k_min_cm_hg k_min_cm_lg delta_max_cm_hg delta_max_cm_lg}
    noise {nf_hg_db nf_2400_db nf_2480_db nf_lg_db trim_code}
}

# [[NAME]] tables of a TOML file, as dicts of their plain keys
proc read_tables {path name} {
    set tables {}
    set inside 0
    set stream [open $path]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {lappend tables $current}
            set inside [expr {[string trim $line] eq "\[\[$name]]"}]
            set current {}
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set current $key [string trim $value \"]
        }
    }
    close $stream
    if {$inside} {lappend tables $current}
    return $tables
}

# rows of the locked limits, and the project's own rows beside them, by limits file
set rowinfo [dict create]
set owninfo [dict create]
foreach {file own} [list $limits signoff/lna.toml $diff_limits signoff/lna_diff.toml] {
    foreach row [read_tables $file spec] {
        dict set rowinfo $file [dict get $row name] $row
    }
    foreach row [read_tables $own spec] {
        dict set owninfo $file [dict get $row name] $row
    }
}
proc stretch {limits name} {
    global rowinfo owninfo
    foreach info [list $rowinfo $owninfo] {
        if {[dict exists $info $limits $name stretch] && [dict get $info $limits $name stretch] eq "true"} {
            return 1
        }
    }
    return 0
}
proc typical_only {limits name} {
    global rowinfo
    expr {[dict exists $rowinfo $limits $name corners] && [dict get $rowinfo $limits $name corners] eq {["tt"]}}
}

# one signoff sim, its figures and its rows
proc simulate {config limits figures label bench corner args} {
    global out
    set folder [file join $out $label]
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder {*}$args]
    puts "crossings: $bench at $corner [join $args]"
    lassign [runs::logged $command $folder.log] code output

    set extracted [glob -nocomplain -type d -tails -directory [file join $folder cells] *]
    set run [dict create bench $bench corner $corner limits $limits code $code figures {} rows {} source "" schematic {} extracted $extracted problems {}]
    foreach line [split $output \n] {
        if {[regexp "^$bench $corner\\M\[^:\]*: (.*)$" $line -> summary]} {
            foreach part [split $summary ,] {
                if {[regexp {^\s*(\w+)=(\S+)$} $part -> name value]} {
                    dict set run figures $name $value
                }
            }
        } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status text]} {
            dict lappend run rows [list $name $status $text]
        } elseif {[regexp {^Not a sign-off\. (.*); runs in } $line -> source]} {
            dict set run source $source
            if {[regexp {^Schematic of (.*)$} $source -> cells]} {
                dict set run schematic [split [string map {", " ,} $cells] ,]
            }
        }
    }

    # A run that printed no figure is a failure, while a missed row is only recorded.
    set problems {}
    foreach name [dict get $figures $bench] {
        if {![dict exists $run figures $name] || ![string is double -strict [dict get $run figures $name]]} {
            lappend problems "$name was not printed"
        }
    }
    set missed 0
    foreach row [dict get $run rows] {
        lassign $row name status
        if {[string match "not measured*" $status]} {
            lappend problems "row $name was not measured"
        } elseif {[string match "missed*" $status] && ![stretch $limits $name]} {
            set missed 1
        }
    }
    if {$code ni {0 1} || ($code == 1 && !$missed)} {
        lappend problems "signoff sim exited with $code"
    }
    dict set run problems $problems
    dict set run log $folder.log
    return $run
}

# runs
file mkdir $out
set started [clock seconds]
set runs [dict create]
foreach corner $crossings {
    foreach bench {ac sparam noise tran follower} {
        dict set runs $corner.$bench [simulate $config $limits $figures $corner.$bench $bench $corner]
    }
}
foreach corner $skews {
    dict set runs $corner.tran [simulate $config $limits $figures $corner.tran tran $corner]
}
foreach corner $locked {
    foreach bench {sparam ac} {
        set label $corner.$bench.[string map {= _} $bond]
        dict set runs $label [simulate $config $limits $figures $label $bench $corner --at $bond]
    }
}
set diff_runs [dict create]
foreach corner $crossings {
    foreach bench {ac sparam noise} {
        set label lna_diff.$corner.$bench
        dict set diff_runs $corner.$bench [simulate $diff_config $diff_limits $diff_figures $label $bench $corner]
    }
}
foreach corner $locked {
    set label $corner.sparam.[string map {= _} $bond]
    dict set diff_runs $label [simulate $diff_config $diff_limits $diff_figures lna_diff.$label sparam $corner --at $bond]
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

proc figure_table {runs figures bench corners} {
    set lines {}
    foreach name [dict get $figures $bench] {
        set line [list "``$name``"]
        foreach corner $corners {
            set figures_here [dict get $runs $corner.$bench figures]
            lappend line [expr {[dict exists $figures_here $name] ? [dict get $figures_here $name] : "none"}]
        }
        lappend lines $line
    }
    rst::table [list Figure {*}$corners] $lines
}

# rows judged in a set of runs, leaving out the 0.5 nH reruns
proc row_names {runs} {
    set names {}
    dict for {label run} $runs {
        if {[string match *lbond* $label]} continue
        foreach row [dict get $run rows] {
            set name [lindex $row 0]
            if {$name ni $names} {lappend names $name}
        }
    }
    return $names
}

proc row_table {runs corners} {
    set lines {}
    foreach name [row_names $runs] {
        set line [list "``$name``"]
        foreach corner $corners {
            set cell ""
            dict for {label run} $runs {
                if {[dict get $run corner] ne $corner || [string match *lbond* $label]} continue
                foreach row [dict get $run rows] {
                    if {[lindex $row 0] eq $name} {
                        set cell [expr {[string match missed* [lindex $row 1]] ? "**missed**" : [lindex [lindex $row 1] 0]}]
                    }
                }
            }
            lappend line $cell
        }
        lappend lines $line
    }
    rst::table [list Row {*}$corners] $lines
}

# rows set at tt alone whose testbench is among those run
proc typical_rows {limits benches} {
    global rowinfo
    set names {}
    dict for {name row} [dict get $rowinfo $limits] {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[typical_only $limits $name] && $bench in $benches} {lappend names $name}
    }
    return $names
}

proc corner_words {corner} {
    set words "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict exists $corner res]} {
        append words ", res [dict get $corner res], cap [dict get $corner cap]"
    } else {
        append words ", passives nominal"
    }
    return $words
}

# misses and failures of a set of runs
proc findings {runs} {
    set misses {}
    set failures {}
    dict for {label run} $runs {
        set limits [dict get $run limits]
        foreach row [dict get $run rows] {
            lassign $row name status text
            if {![string match "missed*" $status]} continue
            if {![regexp {^(.*?) \((.*)\) at } $text -> value limit]} {
                lassign [list $text "its limit"] value limit
            }
            set words "``$name`` reads $value at [dict get $run corner]"
            if {[string match *lbond* $label]} {
                append words " with 0.5 nH ground bonds"
            }
            append words ", against $limit."
            if {[stretch $limits $name]} {
                append words " It is a stretch row, so it gates nothing."
            } elseif {[typical_only $limits $name]} {
                append words " The specification sets this row at tt alone, so this miss binds nothing."
            }
            lappend misses $words
        }
        if {[llength [dict get $run problems]]} {
            lappend failures "[dict get $run bench] at [dict get $run corner] gave no figures, since [join [dict get $run problems] {, }] (log in [dict get $run log])."
        }
    }
    return [list $misses $failures]
}
lassign [findings $runs] misses failures
lassign [findings $diff_runs] diff_misses diff_failures

# netlists over every run
set sources {}
set schematic {}
set extracted {}
foreach run [concat [dict values $runs] [dict values $diff_runs]] {
    if {[dict get $run source] ne ""} {
        dict set sources [dict get $run source] 1
    }
    foreach key {schematic extracted} {
        foreach cell [dict get $run $key] {
            if {$cell ni [set $key]} {lappend $key $cell}
        }
    }
}
set sources [dict keys $sources]
set origin {}
if {[llength $extracted]} {
    lappend origin "the extracted layout of [join [lsort $extracted] {, }]"
}
if {[llength $schematic]} {
    lappend origin "the schematics of [join [lsort $schematic] {, }]"
}
set origin [expr {[llength $origin] ? [join $origin " and "] : "netlists that signoff sim did not name"}]

set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain -- circuits benches measure signoff]
set tree "The working tree had no local changes in circuits/, benches/, measure/ or signoff/."
if {$changed ne ""} {
    set paths [lmap line [split $changed \n] {string range $line 3 end}]
    set tree "The working tree had local changes in [join $paths {, }]."
}

set corners [dict create]
foreach corner [concat [read_tables $limits corner] [read_tables $config corner]] {
    dict set corners [dict get $corner name] $corner
}

# the misses of one part, and its failed runs if any
proc misses_and_failures {prefix underline misses failures} {
    set title [string totitle "${prefix}misses" 0 0]
    set lines [list $title [string repeat $underline [string length $title]] ""]
    if {[llength $misses]} {
        foreach words $misses {lappend lines "- $words"}
    } else {
        lappend lines "No row was missed."
    }
    lappend lines ""
    if {[llength $failures]} {
        set title [string totitle "${prefix}failed runs" 0 0]
        lappend lines $title [string repeat $underline [string length $title]] ""
        foreach words $failures {lappend lines "- $words"}
        lappend lines ""
    }
    return $lines
}

# page
set text {}
lappend text ".. Generated by crossings/run.tcl. Rerun it with make crossings, and edit the script, not this page." ""
lappend text "Crossing runs" "=============" ""
lappend text [join [list \
    "The locked limits judge mudlark-gain at tt and at three corners where the supply and the passives lean the same way as the process (ss_hot and ss_cold at 1.62 V with the passives high, ff_cold at 1.98 V with the passives low)." \
    "The ranges also allow the crossings, where fast devices meet the low supply and the high temperature, and the passives go the other way from the transistors." \
    "The MIM capacitors and poly resistors set the tank tuning, the input match and the bias, so crossing them against the devices can move gain and match in ways that the four corners do not show." \
    "We run every testbench once at each crossing, outside CI, before the corners count as closed." \
    "The gain toggle races the pfet pull-ups against the nfet pull-downs on the cascode gates (circuits/lna_steer.sp), so the skewed corners fs and sf run the transient testbench, which toggles the gain both ways." \
    "The fixture's ground downbonds are 0.3 nH, and the four locked corners are run again with 0.5 nH to check that K stays above 1 in both gain modes and to see how far the step moves." \
    "The differential version runs its ac, sparam and noise testbenches at the same three crossings, and its sparam testbench with 0.5 nH ground bonds at the four locked corners, and is recorded in a section of its own at the end."]] ""
lappend text [join [list \
    "Every figure here comes from $origin, as signoff sim reports (\"[join $sources {", "}]\")." \
    "The run was ``make crossings`` on commit $commit, and took [format %.1f $minutes] minutes." \
    $tree \
    "It calls ``signoff sim crossings/lna.toml BENCH --corner CORNER --samples 0`` once for each bench and corner, and keeps the raw output in build/crossings/." \
    "crossings/lna.toml includes signoff/lna.toml and the locked limits, so the cells, testbenches and rows are the sign-off ones."]] ""

lappend text "Corners" "-------" ""
set lines {}
foreach name [concat $crossings $skews] {
    lappend lines [list $name [corner_words [dict get $corners $name]]]
}
lappend text [rst::table {Corner Conditions} $lines] ""

lappend text "Figures" "-------" ""
lappend text "Gain and gain step (ac)." "" [figure_table $runs $figures ac $crossings] ""
lappend text "Input match and stability (sparam)." "" [figure_table $runs $figures sparam $crossings] ""
lappend text "Noise figure (noise)." "" [figure_table $runs $figures noise $crossings] ""
lappend text "Transient with both gain toggles (tran)." "" [figure_table $runs $figures tran [concat $crossings $skews]] ""
lappend text "Follower loss into the mixer load (follower)." "" [figure_table $runs $figures follower $crossings] ""

lappend text "Trim at the crossings" "---------------------" ""
lappend text [join [list \
    "Each run calibrates its own trim code in its own deck: a one-point ac run at 2.44 GHz at each of the eight codes, keeping the code with the largest high gain." \
    "The MIM's low crossing is ss_cold_rc_low and its high crossing ff_cold_rc_high, where the passives go against the devices." \
    "The aim for the centre is within 25 MHz of 2.44 GHz (the band_centre row), and for the tilt 1 dB at most (band_tilt)." \
    "The table reads the ac testbench of each version; the noise testbench calibrates again and its code is in the figure tables."]] ""
set lines {}
foreach {version version_runs} [list lna $runs lna_diff $diff_runs] {
    foreach corner $crossings {
        set here [dict get $version_runs $corner.ac figures]
        set line [list $version $corner]
        foreach name {trim_code centre_ghz tilt_db} {
            lappend line [expr {[dict exists $here $name] ? [dict get $here $name] : "none"}]
        }
        lappend lines $line
    }
}
lappend text [rst::table {Version Corner trim_code centre_ghz tilt_db} $lines] ""

lappend text "Rows" "----" ""
lappend text [join [list \
    "signoff sim judges every row of a bench at the corner it is given." \
    "Rows that the specification sets at tt alone ([join [typical_rows $limits [dict keys $figures]] {, }]) are judged here as well, and a miss of theirs binds nothing."]] ""
lappend text [row_table $runs [concat $crossings $skews]] ""

lappend text "Ground bonds of 0.5 nH" "----------------------" ""
lappend text "The sparam and ac testbenches at each locked corner, with ``--at $bond``." ""
set lines {}
foreach corner $locked {
    set line [list $corner]
    set missed {}
    foreach {bench names} {sparam {k_min_hg k_min_lg delta_max_hg delta_max_lg} ac {step_db step_no_bonds_db}} {
        set run [dict get $runs $corner.$bench.[string map {= _} $bond]]
        set here [dict get $run figures]
        foreach name $names {
            lappend line [expr {[dict exists $here $name] ? [dict get $here $name] : "none"}]
        }
        lappend missed {*}[lmap row [dict get $run rows] {expr {[string match missed* [lindex $row 1]] ? "``[lindex $row 0]``" : [continue]}}]
    }
    lappend line [expr {[llength $missed] ? "**missed** [join $missed {, }]" : "all met"}]
    lappend lines $line
}
lappend text [rst::table {Corner k_min_hg k_min_lg delta_max_hg delta_max_lg step_db step_no_bonds_db Rows} $lines] ""

lappend text {*}[misses_and_failures "" - $misses $failures]

# differential LNA
lappend text "Differential LNA" "----------------" ""
lappend text [join [list \
    "The differential version has one input stage and core, a balun at the tank and two followers, and is judged by its own locked limits (signoff/lna_diff.limits.toml)." \
    "It runs the ac, sparam and noise testbenches once at each of the three crossings, through ``signoff sim crossings/lna_diff.toml BENCH --corner CORNER --samples 0``." \
    "crossings/lna_diff.toml includes signoff/lna_diff.toml and those limits, so here too the cells, testbenches and rows are the sign-off ones." \
    "The raw output is kept in build/crossings/ under names that begin with lna_diff."]] ""

lappend text "Differential figures" "~~~~~~~~~~~~~~~~~~~~" ""
lappend text "Gain, gain step and output balance (ac)." "" [figure_table $diff_runs $diff_figures ac $crossings] ""
lappend text "Input match, and stability of the differential and common modes (sparam)." "" [figure_table $diff_runs $diff_figures sparam $crossings] ""
lappend text "Noise figure (noise)." "" [figure_table $diff_runs $diff_figures noise $crossings] ""

lappend text "Differential ground bonds of 0.5 nH" "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~" ""
lappend text "The sparam testbench at each locked corner, with ``--at $bond``. The common-mode K is that of the two-port from the input to the output pair's common mode." ""
set names {k_min_hg k_min_lg k_min_cm_hg k_min_cm_lg delta_max_cm_hg delta_max_cm_lg}
set lines {}
foreach corner $locked {
    set run [dict get $diff_runs $corner.sparam.[string map {= _} $bond]]
    set here [dict get $run figures]
    set line [list $corner]
    foreach name $names {
        lappend line [expr {[dict exists $here $name] ? [dict get $here $name] : "none"}]
    }
    set missed [lmap row [dict get $run rows] {expr {[string match missed* [lindex $row 1]] ? "``[lindex $row 0]``" : [continue]}}]
    lappend line [expr {[llength $missed] ? "**missed** [join $missed {, }]" : "all met"}]
    lappend lines $line
}
lappend text [rst::table [list Corner {*}$names Rows] $lines] ""

lappend text "Differential rows" "~~~~~~~~~~~~~~~~~" ""
set typical [typical_rows $diff_limits [dict keys $diff_figures]]
if {[llength $typical]} {
    lappend text "As above, rows that the specification sets at tt alone ([join $typical {, }]) are judged at the crossings as well, and a miss of theirs binds nothing." ""
}
lappend text [row_table $diff_runs $crossings] ""

lappend text {*}[misses_and_failures "Differential " ~ $diff_misses $diff_failures]

set stream [open $page w]
puts -nonewline $stream [join $text \n]
close $stream

# summary
puts "crossings: [format %.1f $minutes] minutes, $page written"
foreach words $misses {puts "missed: $words"}
foreach words $diff_misses {puts "missed, lna_diff: $words"}
foreach words $failures {puts "FAILED: $words"}
foreach words $diff_failures {puts "FAILED, lna_diff: $words"}
exit [expr {[llength $failures] + [llength $diff_failures] > 0}]
