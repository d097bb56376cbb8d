# model.tcl: block runs and compression sweep at this corner, then the LNA model in Icarus
set root [pwd]
source [file join $root measure rf.tcl]
source [file join $root model run.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd [rf::finite $env(SIGNOFF_VDD) SIGNOFF_VDD]
set temp_c [rf::finite $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set f0 2.44e9
set sample_rate 40.0e9

# Compression sweep, available power per level at the input. The sweep stops
# about 12 dB under the 1 dB point (near -13 dBm at tt). The fit still takes
# a fifth-order term, and only a1 and the cubic go to the model. In this
# sweep at tt, with the core and follower extracted, a plain cubic put the
# high-gain intercept at -6.77 dBm and the fit with the fifth-order term at
# -6.40 dBm, while the extracted two-tone run read -6.18 dBm.
set sweep_levels {-40 -37 -34 -31 -28 -25}

# Each level runs 28 periods, and the last 8 are read. The tank and the input
# settle within a few nanoseconds, and what is left of the start-up is linear,
# so it moves a1 and leaves the compression alone.
set read_from 20
set read_periods 8

# Model two-tone levels per tone, far enough under any intercept that the
# 3:1 slope holds over most of them
set tone_levels {-70 -65 -60 -55 -50 -45 -40 -35 -30}

# The lna cell as circuits/lna.sp writes it, without its includes, because
# the netlist already holds its cells, and a second copy must not appear.
proc lna_text {} {
    global root
    set channel [open [file join $root circuits lna.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*\.include\s}]
    if {[lsearch -regexp $kept {^\s*\.subckt\s+lna\s}] < 0} {
        error "model: circuits/lna.sp holds no .subckt lna"
    }
    return [join $kept \n]
}

proc deck_head {title} {
    global header netlist root vdd temp_c
    return [join [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [lna_text] \
        ".include \"[file join $root benches fixture.sp]\"" \
        ".param vdd=$vdd" \
        ".temp $temp_c" \
        ".options reltol=1e-4"] \n]
}

# One ngspice run. A deck that stops early leaves files short or missing,
# which the readers catch, and an error line in the log fails the run here.
proc spice {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "model: ngspice failed on $name.sp ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)singular matrix}
            {(?i)simulation interrupted} {(?i)no such vector}} {
        if {[regexp -line -- $pattern $text line]} {
            error "model: $name.sp: \"[string trim $line]\", see $log"
        }
    }
}

proc at_f0 {table name} {
    global f0
    rf::at [rf::column $table frequency] [rf::column $table $name] $f0
}

proc complex_at_f0 {table name} {
    list [at_f0 $table ${name}_re] [at_f0 $table ${name}_im]
}

# Block runs

# Three copies of the LNA on the package, one reference for every block:
#   whole  the LNA as it is, for the gain and the noise (mixer load silent)
#   held   the tank held to vdd_tank at AC through 0 V and 1 F, which keeps
#          the bias; the current through Vheld is the core's into the tank
#   driven source off and terminated, 1 A injected from vdd_tank into the tank
#          for Z_tank, and the load voltage over the tank voltage for A_f
set tank_node xdut.tank
set vdd_tank_node xdut.xload.vdd_tank
set text [deck_head "model blocks: gain, Gm, k, Z_tank, A_f and noise at 2.44 GHz"]
append text "
Vlevel level 0 {vdd}

Vs_whole src_whole 0 dc 0 ac 1
Rs_whole src_whole in_whole 50
Xwhole in_whole out_whole level lna_bench
Rl_whole out_whole 0 500 noisy=0
Cl_whole out_whole 0 300f

Vs_held src_held 0 dc 0 ac 1
Rs_held src_held in_held 50
Xheld in_held out_held level lna_bench
Rl_held out_held 0 500
Cl_held out_held 0 300f
Vheld xheld.$tank_node held 0
Cheld held xheld.$vdd_tank_node 1

Rs_driven in_driven 0 50
Xdriven in_driven out_driven level lna_bench
Rl_driven out_driven 0 500
Cl_driven out_driven 0 300f
Idriven xdriven.$vdd_tank_node xdriven.$tank_node dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
"
# Each noise run leaves its spectrum in the first of its two plots.
foreach mode {hg lg} spectrum {noise1 noise3} {
    if {$mode eq "lg"} {
        append text "alter vlevel dc=0\n"
    }
    append text "ac lin 3 2.43g 2.45g
let whole = v(out_whole) / 0.5
let held = i(vheld)
let tank = v(xdriven.$tank_node) - v(xdriven.$vdd_tank_node)
let out = v(out_driven)
"
    set columns {}
    foreach vector {whole held tank out} {
        append text "let ${vector}_re = real($vector)\nlet ${vector}_im = imag($vector)\n"
        lappend columns ${vector}_re ${vector}_im
    }
    append text "wrdata blocks_$mode.txt $columns
noise v(out_whole) vs_whole lin 3 2.43g 2.45g 1
setplot $spectrum
wrdata noise_$mode.txt onoise_spectrum onoise_rs_whole
"
}
append text ".endc\n.end\n"
spice blocks $text

# Compression sweep

# One copy, one tone, a transient per level and mode
set text [deck_head "model sweep: single-tone compression at 2.44 GHz"]
append text "
Vlevel level 0 {vdd}
Vs src 0 dc 0 sin(0 1m 2.44g)
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src) v(out)
"
set period [expr {1.0 / $f0}]
set stop [expr {($read_from + $read_periods) * $period}]
foreach mode {hg lg} {
    if {$mode eq "lg"} {
        append text "alter vlevel dc=0\n"
    }
    foreach level $sweep_levels {
        set emf [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($level / 10.0))}]
        append text [format "alter @vs\[sin\] = \[ 0 %.9e 2.44g \]\n" $emf]
        append text [format "tran 5p %.6gn 0 5p\n" [expr {$stop * 1e9 + 0.02}]]
        append text "wrdata sweep_${mode}_[string map {- m} $level].txt v(src) v(out)\n"
    }
}
append text ".endc\n.end\n"
spice sweep $text

# Block figures

foreach mode {hg lg} {
    set blocks [rf::read_table [file join $folder blocks_$mode.txt] 3]
    set whole($mode) [complex_at_f0 $blocks whole]
    set held($mode) [complex_at_f0 $blocks held]
    set tank($mode) [complex_at_f0 $blocks tank]
    set out($mode) [complex_at_f0 $blocks out]

    # Gm per volt of available source voltage, Z_tank for the 1 A injected
    set gm($mode) [rf::cdiv $held($mode) {0.5 0.0}]
    set z($mode) $tank($mode)
    set a_f($mode) [rf::cdiv $out($mode) $tank($mode)]

    set noise [rf::read_table [file join $folder noise_$mode.txt] 3]
    set total [at_f0 $noise onoise_spectrum]
    set source [at_f0 $noise onoise_rs_whole]
    set nf($mode) [rf::noise_figure $total $source $temp_c]
}
set k [rf::cdiv $gm(lg) $gm(hg)]

# a1 = Gm * k * Z_tank * A_f, complex, where k is 1 in high gain
foreach mode {hg lg} factor [list {1.0 0.0} $k] {
    set a1_complex($mode) [rf::cmul [rf::cmul [rf::cmul $gm(hg) $factor] $z($mode)] $a_f($mode)]
    set a1($mode) [rf::cabs $a1_complex($mode)]
    set gain_db($mode) [rf::db20 [rf::cabs $whole($mode)]]
}

# Cubic fit of each sweep

# The output's phasor is taken against the source's, turned but not scaled by
# it, so its size is the fundamental that rf::fundamental reads.
foreach mode {hg lg} {
    set amplitudes {}
    set phasors {}
    foreach level $sweep_levels {
        set table [rf::read_table [file join $folder sweep_${mode}_[string map {- m} $level].txt]]
        set times [rf::column $table time]
        rf::check_band $times 0 $stop
        set start [expr {$read_from * $period}]
        set output [rf::phasor $times [rf::column $table v(out)] $f0 $start $stop]
        set reference [rf::phasor $times [rf::column $table v(src)] $f0 $start $stop]
        lappend amplitudes [expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($level / 10.0))}]
        lappend phasors [rf::cdiv $output [rf::cdiv $reference [list [rf::cabs $reference] 0.0]]]
    }
    set fit [rf::fit_cubic_complex $amplitudes $phasors 1]
    set residual($mode) [rf::fit_residual_complex $fit $amplitudes $phasors]
    set a1_fit($mode) [dict get $fit a1]
    set turn [rf::cdiv [lindex $phasors end] [lindex $phasors 0]]
    set ampm($mode) [expr {atan2([lindex $turn 1], [lindex $turn 0]) * 180.0 / acos(-1.0)}]

    # The model's a1 comes from the block runs, so both parts of a3 are scaled
    # with it to keep the sweep's ratio a3 / a1, and with it the compression
    # and the AM-PM, unchanged.
    set a3($mode) [expr {[dict get $fit a3] * $a1($mode) / $a1_fit($mode)}]
    set b3($mode) [expr {[dict get $fit b3] * $a1($mode) / $a1_fit($mode)}]
}

# Model runs

set program [model::build $folder [dict create \
    A1_HIGH $a1(hg) A3_HIGH $a3(hg) B3_HIGH $b3(hg) F_HIGH [expr {10.0 ** ($nf(hg) / 10.0)}] \
    A1_LOW $a1(lg) A3_LOW $a3(lg) B3_LOW $b3(lg) F_LOW [expr {10.0 ** ($nf(lg) / 10.0)}] \
    SAMPLE_RATE $sample_rate SEED 1]]
foreach mode {hg lg} high {1 0} {
    set tones [rf::read_tones [model::tones $program tones_$mode $high $tone_levels] $tone_levels]
    set intercept($mode) [rf::two_tone_iip3 [rf::column $tones level_dbm] \
        [rf::column $tones out_2440] [rf::column $tones out_2400]]

    # small-signal gain at the lowest level
    set model_db($mode) [rf::db20 [expr {[lindex [rf::column $tones out_2440] 0]
        / [lindex [rf::column $tones in_2440] 0]}]]

    set noise [rf::read_table [model::noise $program noise_$mode $high 100] 100]
    set nf_model($mode) [rf::model_noise_figure [rf::column $noise out_power] $a1($mode) $sample_rate]
}

# Figures

rf::emit gm_ms [expr {1e3 * [rf::cabs $gm(hg)]}]
rf::emit k_lg [rf::cabs $k]
rf::emit z_tank_ohm [rf::cabs $z(hg)]
rf::emit z_tank_lg_ohm [rf::cabs $z(lg)]
rf::emit a_f_db [rf::db20 [rf::cabs $a_f(hg)]]
rf::emit a_f_lg_db [rf::db20 [rf::cabs $a_f(lg)]]
foreach mode {hg lg} {
    rf::emit a1_$mode $a1($mode)
    rf::emit a1_fit_$mode $a1_fit($mode)
    rf::emit a3_$mode $a3($mode)
    rf::emit a3_quadrature_$mode $b3($mode)
    rf::emit ampm_${mode}_deg $ampm($mode)
    rf::emit fit_residual_${mode}_ppm [expr {1e6 * $residual($mode)}]
    rf::emit nf_${mode}_db $nf($mode)
    rf::emit gain_${mode}_db $gain_db($mode)
    rf::emit model_gain_${mode}_db $model_db($mode)
    rf::emit gain_error_${mode}_db [expr {abs($model_db($mode) - $gain_db($mode))}]
    rf::emit iip3_${mode}_dbm [dict get $intercept($mode) iip3_dbm]
    rf::emit iip3_${mode}_level_dbm [dict get $intercept($mode) level_dbm]
    rf::emit iip3_in_phase_${mode}_dbm [rf::iip3_dbm $a1($mode) $a3($mode)]
}
rf::emit nf_model_db $nf_model(hg)
rf::emit nf_model_lg_db $nf_model(lg)
