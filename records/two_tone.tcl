# two_tone.tcl: the extracted two-tone run at tt, recorded in doc/two_tone.rst

cd [file join [file dirname [info script]] ..]
source records/runs.tcl
source records/tones.tcl
source records/rst.tcl

set config records/lna.toml
set out build/records
set page doc/two_tone.rst
set levels {-45 -40 -35 -30}
set fit_levels {-40 -37 -34 -31 -28 -25}
set modes {hg "High gain" lg "Low gain"}
set model_command {signoff sim signoff/lna.toml model --corner tt --samples 0}

# extracted two-tone and single-tone runs
set started [clock seconds]
set two_tone [runs::simulate $config two_tone $out/two_tone -j 2 --at pin_dbm=[join $levels ,]]
set compression [runs::simulate $config compression $out/compression -j 2 --at pin_dbm=[join $fit_levels ,]]
foreach result [list $two_tone $compression] {
    if {"lna_core" ni [dict get $result extracted]} {
        error "two_tone: [dict get $result command] did not extract lna_core (log in [dict get $result log])"
    }
}

set readings {}
foreach level $levels {
    set label pin_dbm=[format %.1f $level]
    foreach mode [dict keys $modes] {
        foreach {name unit} {pin dbm fund dbm im3 dbm im3_upper dbm iip3 dbm gain db iip3_drift db} {
            dict set readings $level $mode $name [runs::figure $two_tone $label ${name}_${mode}_$unit]
        }
    }
}

# The model's own method on the extracted core: a cubic with phase and a
# fifth-order term (rf::fit_cubic_complex) fitted to the output phasor of one
# tone against half its EMF, the voltage that the source puts on a matched
# port, which is what rf::iip3_dbm takes. The cubic fitted to the amplitude
# alone, which the model used before it had a quadrature term, stands beside it.
set fits {}
foreach mode [dict keys $modes] {
    set amplitudes {}
    set outputs {}
    set phasors {}
    foreach level $fit_levels {
        set label pin_dbm=[format %.1f $level]
        set matched [expr {[tones::emf [runs::figure $compression $label pin_${mode}_dbm]] / 2.0}]
        set output [expr {$matched * 10 ** ([runs::figure $compression $label gain_${mode}_db] / 20.0)}]
        set radians [expr {[runs::figure $compression $label phase_${mode}_deg] * acos(-1.0) / 180.0}]
        lappend amplitudes $matched
        lappend outputs $output
        lappend phasors [list [expr {$output * cos($radians)}] [expr {$output * sin($radians)}]]
    }
    set cubic [rf::fit_cubic $amplitudes $outputs]
    dict set fits $mode iip3 [rf::iip3_dbm [dict get $cubic a1] [dict get $cubic a3]]
    dict set fits $mode expands [expr {[dict get $cubic a3] / [dict get $cubic a1] > 0}]

    set cubic [rf::fit_cubic_complex $amplitudes $phasors 1]
    dict set fits $mode phase_iip3 [rf::iip3_dbm [dict get $cubic a1] \
        [expr {hypot([dict get $cubic a3], [dict get $cubic b3])}]]
    dict set fits $mode ampm [expr {[runs::figure $compression pin_dbm=[format %.1f [lindex $fit_levels end]] phase_${mode}_deg] \
        - [runs::figure $compression pin_dbm=[format %.1f [lindex $fit_levels 0]] phase_${mode}_deg]}]
}

# model at tt, which must print its intercepts and its sweep's AM-PM
set model {}
set model_failure ""
set model_netlist "a netlist that signoff did not name"
if {[catch {runs::simulate signoff/lna.toml model $out/model} result]} {
    set model_failure $result
} else {
    catch {set model_netlist [runs::origin $result]}
    foreach mode [dict keys $modes] {
        foreach {name figure} [list iip3 iip3_${mode}_dbm in_phase iip3_in_phase_${mode}_dbm ampm ampm_${mode}_deg] {
            if {[catch {runs::figure $result "" $figure} value]} {
                set model_failure $value
                break
            }
            dict set model $mode $name $value
        }
        if {$model_failure ne ""} break
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# summary over the levels
proc spread {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}
proc mean {values} {
    expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}
}
set summary {}
foreach mode [dict keys $modes] {
    set intercepts [lmap level $levels {dict get $readings $level $mode iip3}]
    set first [lindex $levels 0]
    set last [lindex $levels end]
    dict set summary $mode iip3 [mean $intercepts]
    dict set summary $mode spread [spread $intercepts]
    dict set summary $mode slope [expr {([dict get $readings $last $mode im3] - [dict get $readings $first $mode im3]) \
        / ([dict get $readings $last $mode pin] - [dict get $readings $first $mode pin])}]
    dict set summary $mode gain [mean [lmap level $levels {dict get $readings $level $mode gain}]]
    dict set summary $mode drift [tcl::mathfunc::max {*}[lmap level $levels {expr {abs([dict get $readings $level $mode iip3_drift])}}]]
    dict set summary $mode upper [tcl::mathfunc::max {*}[lmap level $levels {
        expr {abs([dict get $readings $level $mode im3_upper] - [dict get $readings $level $mode im3])}}]]
}

proc dbm {value} {
    if {$value == round($value)} {
        return [string map {- −} [format %.0f $value]]
    }
    string map {- −} [format %.2f $value]
}

set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain -- circuits benches/fixture.sp benches/model.tcl measure model signoff records]
set tree "The working tree had no local changes in circuits/, benches/fixture.sp, benches/model.tcl, measure/, model/, signoff/ or records/."
if {$changed ne ""} {
    set paths [lmap line [split $changed \n] {string range $line 3 end}]
    set tree "The working tree had local changes in [join $paths {, }]."
}

# page
set text {}
lappend text ".. Generated by records/two_tone.tcl (make two-tone). Edit the script, not this page." ""
lappend text "Two-tone run on the extracted core" "==================================" ""
lappend text [join [list \
    "The specification judges the third-order intercept of mudlark-gain on its real-number model, whose cubic is fitted, in phase with the gain and in quadrature with it, to a single-tone compression sweep." \
    "This page records the check on transistors at typical." \
    "Two equal tones at 2.44 and 2.48 GHz drive the whole LNA, with its core extracted from the layout, and the third-order product is read at 2.40 GHz in each gain mode."]] ""

lappend text "Method" "------" ""
lappend text [join [list \
    "Both tones come from one 50 ohm source, and rf_out carries the mixer load (500 ohm in parallel with 300 fF)." \
    "The package, the bench supply, the reference current and the gain drive are the fixture of the sign-off testbenches." \
    "Each mode is a transient of 100 ns at a fixed 4 ps step, with reltol at 1e-5 and vntol at 0.1 nV, because the product in low gain is below 0.1 uV at the lowest level." \
    "Every tone and product lies on a multiple of 40 MHz, so over one 25 ns beat period a DFT at 2.44 GHz (61 periods) and at 2.40 GHz (60 periods) falls on exact bins, and the strong tones leak nothing into the product's bin." \
    "The last beat period is read, after 75 ns, and the one before it shows how far the reading still drifts." \
    "In low gain ngspice cuts the step a few times where Newton fails to converge, which moves the reading by less than that drift."]] ""
lappend text [join [list \
    "The level is the available power of each tone, taken from the simulated EMF (0 dBm is 0.632 V peak)." \
    "Output powers are those in the 500 ohm of the mixer load, so that, for example, 19.0 dB of gain (load voltage over half the EMF) puts the fundamental 9.0 dB above the level." \
    "The intercept at each level is IIP3 = Pin + (P_fund − P_IM3) / 2." \
    "The levels lie below the compression point that the architecture estimates (−24.6 dBm) and in the 3:1 region, as the slopes below show."]] ""

lappend text "Run" "---" ""
lappend text [join [list \
    "Every figure on this page except the model's comes from the extracted layout." \
    "The netlist holds [runs::origin $two_tone], as signoff sim reports (\"[dict get $two_tone source]\"), with the lumped coils and the package around them." \
    "The corner is tt (typical devices and passives, 1.8 V, 27 C)." \
    "``make two-tone`` calls ``[dict get $two_tone command]``." \
    "records/lna.toml includes signoff/lna.toml, so the cells and the layout are the sign-off ones." \
    "The run was made on commit $commit and took [format %.1f $minutes] minutes in all." \
    $tree]] ""

lappend text "Results" "-------" ""
set lines {}
foreach level $levels {
    set line [list [dbm [dict get $readings $level hg pin]]]
    foreach mode [dict keys $modes] {
        foreach name {fund im3 iip3} {
            lappend line [dbm [dict get $readings $level $mode $name]]
        }
    }
    lappend lines $line
}
lappend text "Powers are in dBm. The level is that of each tone, and the outputs are taken in the mixer load's 500 ohm." ""
lappend text [rst::table {Level "HG fundamental" "HG IM3" "HG IIP3" "LG fundamental" "LG IM3" "LG IIP3"} $lines] ""
set words {}
dict for {mode name} $modes {
    lappend words [format "%s IIP3 is %s dBm (%.2f dB from the lowest to the highest level), and its product rises %.2f dB for each dB of level." \
        $name [dbm [dict get $summary $mode iip3]] [dict get $summary $mode spread] [dict get $summary $mode slope]]
}
lappend words [format "The gain read from the fundamental is %.2f dB in high gain and %.2f dB in low gain." \
    [dict get $summary hg gain] [dict get $summary lg gain]]
lappend words [format "The product at 2.52 GHz lies within %.1f dB of the one at 2.40 GHz, and no intercept moved by more than %.3f dB from the beat period before." \
    [expr {max([dict get $summary hg upper], [dict get $summary lg upper])}] \
    [expr {max([dict get $summary hg drift], [dict get $summary lg drift])}]]
lappend words "The specification asks at least −15 dBm in high gain and, as a stretch, −10 dBm in low gain, judged on the model."
lappend words [format "On transistors the two modes clear these by %.1f and %.1f dB." \
    [expr {[dict get $summary hg iip3] + 15}] [expr {[dict get $summary lg iip3] + 10}]]
lappend text [join $words " "] ""

lappend text "Against the model" "-----------------" ""
set lines {}
foreach mode [dict keys $modes] {
    set line [list [dict get $modes $mode] [dbm [dict get $summary $mode iip3]]]
    if {$model_failure eq ""} {
        lappend line [dbm [dict get $model $mode iip3]] \
            [string map {- −} [format %+.2f [expr {[dict get $model $mode iip3] - [dict get $summary $mode iip3]}]]]
    } else {
        lappend line "none" "none"
    }
    lappend line [dbm [dict get $fits $mode phase_iip3]] [dbm [dict get $fits $mode iip3]]
    lappend lines $line
}
lappend text [join [list \
    "The model's intercepts come from its own two-tone run in ``$model_command``, which builds the model from block runs of $model_netlist." \
    "Its cubic has a part in phase with the gain and a part in quadrature, both fitted to the phasor of one 2.44 GHz tone (rf::fit_cubic_complex) from [dbm [lindex $fit_levels 0]] to [dbm [lindex $fit_levels end]] dBm in 3 dB steps." \
    "The fit takes a fifth-order term as well, so that the compression above third order leaves the cubic at its small-signal value, and the model gets the cubic alone." \
    "Beside them stands that method applied to the extracted core, read as in the two-tone run from ``[dict get $compression command]``, and a cubic fitted to the amplitude alone (rf::fit_cubic), as the model was before it had a quadrature term." \
    "The aim is a model within 0.5 dB of the two-tone run in each mode." \
    "Intercepts are in dBm, and the difference is in dB."]] ""
lappend text [rst::table {Mode "Two-tone" "Model" "Model less two-tone" "Fit with phase" "Amplitude fit"} $lines] ""
if {$model_failure ne ""} {
    lappend text "The model run failed, so this page gives no model figure. signoff sim reported: $model_failure" ""
}

# each mode against the 0.5 dB aim, a miss with its cause
dict for {mode name} $modes {
    if {$model_failure ne ""} break
    set measured [dict get $summary $mode iip3]
    set fitted [dict get $fits $mode iip3]
    set phased [dict get $fits $mode phase_iip3]
    set modelled [dict get $model $mode iip3]
    set gap [expr {abs($modelled - $measured)}]
    set words [list [format "In %s the model's sweep turns the output by %s degrees from %s to %s dBm, against %s degrees in the compression run of this page." \
        [string tolower $name] [string map {- −} [format %.2f [dict get $model $mode ampm]]] \
        [dbm [lindex $fit_levels 0]] [dbm [lindex $fit_levels end]] [string map {- −} [format %.2f [dict get $fits $mode ampm]]]]]
    lappend words [format "The in-phase part of the model's cubic alone would put the intercept at %s dBm." \
        [dbm [dict get $model $mode in_phase]]]
    if {$gap <= 0.5} {
        lappend words [format "With the quadrature part the model lies %.2f dB from the two-tone run, within the aim." $gap]
        lappend text [join $words " "] ""
        continue
    }
    lappend words [format "With the quadrature part the model reads %s dBm and the two-tone run %s dBm, %.2f dB apart, so the aim is missed." \
        [dbm $modelled] [dbm $measured] $gap]
    if {abs($modelled - $phased) <= 0.5} {
        lappend words [format "The fit with phase on the extracted core's own compression gives %s dBm, within %.2f dB of the model, so the model carries its sweep faithfully, and the gap lies between one tone and two." \
            [dbm $phased] [expr {abs($modelled - $phased)}]]
        lappend words [format "The extracted products at 2.40 and 2.52 GHz differ by up to %.1f dB. Such an asymmetry comes from the circuit's response at the 40 MHz beat of the two tones, which one tone never excites and the model does not carry." \
            [dict get $summary $mode upper]]
    } else {
        lappend words [format "The fit with phase on the extracted core's own compression gives %s dBm, %.2f dB from the model on the same netlist, so part of the gap lies in the model's own sweep or in its two-tone run." \
            [dbm $phased] [expr {abs($modelled - $phased)}]]
    }
    if {[dict get $fits $mode expands]} {
        lappend words "In this mode the gain of one tone rises slightly with level, so the cubic fitted to the amplitude expands."
    }
    lappend text [join $words " "] ""
}

set stream [open $page w]
puts -nonewline $stream [join $text \n]
close $stream

# summary
puts "two-tone: [format %.1f $minutes] minutes, $page written"
dict for {mode name} $modes {
    puts [format "two-tone: %s IIP3 %.2f dBm (spread %.2f dB), fit with phase %.2f dBm, amplitude fit %.2f dBm" \
        $name [dict get $summary $mode iip3] [dict get $summary $mode spread] \
        [dict get $fits $mode phase_iip3] [dict get $fits $mode iip3]]
    if {$model_failure eq ""} {
        puts [format "two-tone: %s model IIP3 %.2f dBm, %+.2f dB from the two-tone run" \
            $name [dict get $model $mode iip3] [expr {[dict get $model $mode iip3] - [dict get $summary $mode iip3]}]]
    }
}
if {$model_failure ne ""} {
    puts "FAILED: the model run, $model_failure"
    exit 1
}
