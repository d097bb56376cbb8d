# model.tcl: block runs and compression sweep at this corner, then the LNA model in Icarus
set root [pwd]
source [file join $root measure rf.tcl]
source [file join $root model run.tcl]
source [file join $root benches model_blocks.tcl]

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

proc deck_head {title {options "reltol=1e-4"}} {
    global header netlist root vdd temp_c
    set lines [list "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        [lna_text] \
        ".include \"[file join $root benches fixture.sp]\"" \
        ".param vdd=$vdd" \
        ".temp $temp_c"]
    if {$options ne ""} {
        lappend lines ".options $options"
    }
    return [join $lines \n]
}

# Opening of every deck's control block, one ngspice thread a run
proc control_head {} {
    return ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
}

# One ngspice run. A deck that stops early leaves files short or missing,
# which the readers catch, and an error line in the log fails the run here.
# It returns the log.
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
    return $text
}

# The code that a deck's calibration printed
proc printed_code {log name} {
    if {![regexp -line {^\s*const\.trim_code\s*=\s*(\S+)\s*$} $log -> code]} {
        error "model: the $name run printed no trim code"
    }
    set code [rf::finite $code "trim code of the $name run"]
    if {$code < 0 || $code > 7 || $code != round($code)} {
        error "model: the $name run printed trim code $code"
    }
    return [expr {round($code)}]
}

proc at_f0 {table name} {
    global f0
    rf::at [rf::column $table frequency] [rf::column $table $name] $f0
}

proc complex_at_f0 {table name} {
    list [at_f0 $table ${name}_re] [at_f0 $table ${name}_im]
}

# Block runs

# Top level's tank wire estimate
set tank_wire [blocks::tank_wire [lna_text]]

# Core run

# The input stage, the core and the protection on the package, driven from
# the 50 ohm source. lna_load stays in for the tank's DC, while 0 V and 100 nF
# hold the tank to vdd_tank at AC, so that Ld, C_tune and the trim carry none
# and Vcore reads the core's short-circuit current. The trim pins sit at vss,
# because with the tank held the code does not enter. Vport then drives the held port
# with 1 V, source off, for the core's drain admittance.
# The follower and the mixer load stay on the tank, because their return
# currents bounce the package's grounds and M1 turns that bounce into drain
# current. Without them, the run at tt on the extracted core read a
# high-gain drain conductance of 0.07 mS in place of 0.85 mS, and an a1
# 0.85 dB above the whole run.
set core_instance "Xcore gate source drain gain en ibias vbias_f vdd vss lna_core"

set text [deck_head "model core: Gm, k and the drain admittance at 2.44 GHz"]
append text "
[blocks::package_text {vdd vss vss_out}]
Iref supply ibias 100u
Vlevel level 0 {vdd}
Rgain level gain 1k
Ren supply en 1k
Xdecap vdd vss_out lna_decap
Xesd rf_in vdd vss vss_out lna_esd

Vs src 0 dc 0 ac 1
Rs src rf_in 50
Xinput rf_in gate source vss lna_input
$core_instance

Xload tank vss vss vss en vdd vss lna_load
Vcore tank drain 0
Vport tank held dc 0 ac 0
Cheld held xload.vdd_tank 100n

Xfollower tank out vbias_f vdd vss_out lna_follower
Rl out 0 500
Cl out 0 300f

[control_head]"
foreach mode {hg lg} {
    if {$mode eq "lg"} {
        append text "alter vlevel dc=0\n"
    }
    append text "ac lin 3 2.43g 2.45g\nlet current = i(vcore)\n"
    append text [blocks::ac_columns core_gm_$mode.txt current]
    append text "alter vs ac=0\nalter vport ac=1\nac lin 3 2.43g 2.45g\n"
    append text "let current = i(vcore)\nlet port = v(tank) - v(vss)\n"
    append text [blocks::ac_columns core_y_$mode.txt {current port}]
    append text "alter vs ac=1\nalter vport ac=0\n"
}

# The sweep's two points are low gain (level 0), then high gain.
append text "dc vlevel 0 $vdd $vdd
let vbias_f = v(vbias_f)
let tank = v(tank)
wrdata core_dc.txt vbias_f tank
.endc
.end
"
spice core $text

set bias [rf::read_table [file join $folder core_dc.txt] 2]
lassign [rf::column $bias v-sweep] low high
if {abs($low) > 1e-9 || abs($high - $vdd) > 1e-6} {
    error "model: core_dc.txt holds levels $low and $high, not 0 and $vdd"
}
foreach mode {lg hg} row {0 1} {
    foreach name {vbias_f tank} {
        set dc($name,$mode) [lindex [rf::column $bias $name] $row]
    }
}
foreach mode {hg lg} {
    set table [rf::read_table [file join $folder core_gm_$mode.txt] 3]
    set short($mode) [complex_at_f0 $table current]
    set table [rf::read_table [file join $folder core_y_$mode.txt] 3]
    set y_core($mode) [rf::cdiv [complex_at_f0 $table current] [complex_at_f0 $table port]]
}

# Follower run

# lna_follower into the mixer load, one copy per mode, its gate driven at
# the tank's DC voltage and its sink bias held at vbias_f, both from the core
# run. The vdd decap stays on its pins, because the follower's drain current
# closes through it. On the bond wire alone, the run at tt read a gate
# conductance of -0.63 mS, against -0.57 mS with the decap and -0.54 mS in
# the whole LNA.
set text [deck_head "model follower: A_f and the gate admittance at 2.44 GHz"]
foreach mode {hg lg} {
    append text "
[blocks::package_text {vdd vss_out} _$mode]
Xdecap_$mode vdd_$mode vss_out_$mode lna_decap
Vgate_$mode gate_$mode 0 dc $dc(tank,$mode) ac 1
Vbias_$mode vbias_f_$mode 0 dc $dc(vbias_f,$mode)
Xfollower_$mode gate_$mode out_$mode vbias_f_$mode vdd_$mode vss_out_$mode lna_follower
Rl_$mode out_$mode 0 500
Cl_$mode out_$mode 0 300f
"
}
append text "
[control_head]ac lin 3 2.43g 2.45g
"
foreach mode {hg lg} {
    append text "let out = v(out_$mode)\nlet gate = v(gate_$mode)\nlet current = -i(vgate_$mode)\n"
    append text [blocks::ac_columns follower_$mode.txt {out gate current}]
}
append text ".endc\n.end\n"
spice follower $text

foreach mode {hg lg} {
    set table [rf::read_table [file join $folder follower_$mode.txt] 3]
    set gate [complex_at_f0 $table gate]
    set a_f($mode) [rf::cdiv [complex_at_f0 $table out] $gate]
    set y_follower($mode) [rf::cdiv [complex_at_f0 $table current] $gate]
}

# Tank run

# lna_load with the tank wire on its package pins, and the core's and the
# follower's admittances as lumped loads, one copy per mode. 1 A goes from
# vdd_tank into the tank, the path of the core's current in the core run.
# The tank's parts are linear, so its own DC point serves. The tank's own
# calibration keeps the code of the largest high-gain impedance at 2.44 GHz,
# and the low-gain copy takes it.
set text [deck_head "model tank: Z_tank at 2.44 GHz"]
foreach mode {hg lg} {
    append text "
[blocks::package_text {vdd vss} _$mode]
Vtrim0_$mode code0_$mode 0 0
Vtrim1_$mode code1_$mode 0 0
Vtrim2_$mode code2_$mode 0 0
Rtrim0_$mode code0_$mode trim0_$mode 1k
Rtrim1_$mode code1_$mode trim1_$mode 1k
Rtrim2_$mode code2_$mode trim2_$mode 1k
Xload_$mode tank_$mode trim0_$mode trim1_$mode trim2_$mode vdd_$mode vdd_$mode vss_$mode lna_load
Cw_tank_$mode tank_$mode vss_$mode $tank_wire
[blocks::lumped_load core_$mode tank_$mode vss_$mode $y_core($mode) $f0]
[blocks::lumped_load follower_$mode tank_$mode vss_$mode $y_follower($mode) $f0]
Iinject_$mode xload_$mode.vdd_tank tank_$mode dc 0 ac 1
"
}
append text "
[control_head][blocks::calibration {vtrim%d_hg vtrim%d_lg} v(tank_hg) $vdd]ac lin 3 2.43g 2.45g
"
foreach mode {hg lg} {
    append text "let tank = v(tank_$mode)\n"
    append text [blocks::ac_columns tank_$mode.txt tank]
}
append text "print const.trim_code\n.endc\n.end\n"
set trim_code(tank) [printed_code [spice tank $text] tank]

foreach mode {hg lg} {
    set table [rf::read_table [file join $folder tank_$mode.txt] 3]
    set z($mode) [complex_at_f0 $table tank]
}

# Whole run

# The LNA as it is, for the gain that the model is judged against and for
# the noise, with the mixer load silent
set text [deck_head "model whole: gain and noise at 2.44 GHz"]
append text "
Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src in 50
Xwhole in out level lna_bench
Rl out 0 500 noisy=0
Cl out 0 300f

[control_head][blocks::calibration v.xwhole.vtrim%d v(out) $vdd]"
# Each noise run leaves its spectrum in the first of its two plots.
foreach mode {hg lg} spectrum {noise1 noise3} {
    if {$mode eq "lg"} {
        append text "alter vlevel dc=0\n"
    }
    append text "ac lin 3 2.43g 2.45g\nlet whole = v(out) / 0.5\n"
    append text [blocks::ac_columns whole_$mode.txt whole]
    append text "noise v(out) vs lin 3 2.43g 2.45g 1
setplot $spectrum
wrdata noise_$mode.txt onoise_spectrum onoise_rs
"
}
append text "print const.trim_code\n.endc\n.end\n"
set trim_code(whole) [printed_code [spice whole $text] whole]

# Compression sweep

# One copy, one tone, a transient per level and mode
set text [deck_head "model sweep: single-tone compression at 2.44 GHz"]
append text "
Vlevel level 0 {vdd}
Vs src 0 dc 0 ac 1 sin(0 1m 2.44g)
Rs src in 50
Xlna in out level lna_bench
Rl out 0 500
Cl out 0 300f

[control_head][blocks::calibration v.xlna.vtrim%d v(out) $vdd]save v(src) v(out)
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
append text "print const.trim_code\n.endc\n.end\n"
set trim_code(sweep) [printed_code [spice sweep $text] sweep]

# Block figures

foreach mode {hg lg} {
    set table [rf::read_table [file join $folder whole_$mode.txt] 3]
    set whole($mode) [complex_at_f0 $table whole]
    set gain_db($mode) [rf::db20 [rf::cabs $whole($mode)]]

    set noise [rf::read_table [file join $folder noise_$mode.txt] 3]
    set total [at_f0 $noise onoise_spectrum]
    set source [at_f0 $noise onoise_rs]
    set nf($mode) [rf::noise_figure $total $source $temp_c]

    # Gm per volt of available source voltage
    set gm($mode) [rf::cdiv $short($mode) {0.5 0.0}]
}
set k [rf::cdiv $gm(lg) $gm(hg)]

# a1 = Gm * k * Z_tank * A_f, complex, where k is 1 in high gain
foreach mode {hg lg} factor [list {1.0 0.0} $k] {
    set a1_complex($mode) [rf::cmul [rf::cmul [rf::cmul $gm(hg) $factor] $z($mode)] $a_f($mode)]
    set a1($mode) [rf::cabs $a1_complex($mode)]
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

# Wake-up run

# The power-down testbench itself on this corner's netlist, at its own
# tolerances, gives the model its wake-up delay.
set channel [open [file join $root benches powerdown.sp]]
set lines [lrange [split [read $channel] \n] 1 end]
close $channel
set kept [lsearch -all -inline -not -regexp $lines {^\s*(\.include\s|\.param\s+vdd\s*=)}]
set log [spice wake "[deck_head {model wake-up: the power-down testbench} {}]\n[join $kept \n]"]
if {![regexp -line {^\s*wake_us\s*=\s*(\S+)\s*$} $log -> wake_us]} {
    error "model: the wake-up run printed no wake_us, see [file join $folder wake.log]"
}
set wake_us [rf::finite $wake_us wake_us]

# Model runs

set program [model::build $folder [dict create \
    A1_HIGH $a1(hg) A3_HIGH $a3(hg) B3_HIGH $b3(hg) F_HIGH [expr {10.0 ** ($nf(hg) / 10.0)}] \
    A1_LOW $a1(lg) A3_LOW $a3(lg) B3_LOW $b3(lg) F_LOW [expr {10.0 ** ($nf(lg) / 10.0)}] \
    SAMPLE_RATE $sample_rate WAKE_NS [expr {1e3 * $wake_us}] SEED 1]]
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

# Block admittances as a conductance beside a capacitance at 2.44 GHz
set omega [expr {2.0 * acos(-1.0) * $f0}]
foreach mode {hg lg} {
    foreach block {core follower} admittance [list $y_core($mode) $y_follower($mode)] {
        rf::emit y_${block}_${mode}_g_ms [expr {1e3 * [lindex $admittance 0]}]
        rf::emit c_${block}_${mode}_ff [expr {1e15 * [lindex $admittance 1] / $omega}]
    }
    rf::emit tank_dc_${mode}_v $dc(tank,$mode)
}
rf::emit vbias_f_v $dc(vbias_f,hg)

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
rf::emit model_wake_us $wake_us
rf::emit trim_code $trim_code(tank)
rf::emit whole_trim_code $trim_code(whole)
rf::emit sweep_trim_code $trim_code(sweep)
rf::emit nf_model_db $nf_model(hg)
rf::emit nf_model_lg_db $nf_model(lg)
