#!/usr/bin/env tclsh
# Sizing of the LNA input device M1 and its coils Lg and Ls from an ngspice sweep of nfet_01v8.

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root records rst.tcl]
source [file join $root sizing shunt.tcl]

# Design inputs
set f0          2.44e9     ;# Hz
set rs          50.0       ;# ohm
set c_in        10.8e-12   ;# F, input coupling MIM, six 30 um units
# The input stage's ground downbond carries the gate current only, because
# the drain current closes on chip through the tank and dump decaps. It sits
# in series with Lg, so Lg gives up its inductance and takes its loss.
set l_bond      0.3e-9     ;# H
set r_bond      0.1        ;# ohm
set c_wire      115e-15    ;# F, gate wiring: 85 fF extracted in the core and 30 fF to the pad
# The Miller share of cgdo through node x and the gate pad's wiring tune the
# input but do not enter gm Ls/Cgs. Fitted against the sparam testbench,
# where the whole LNA's S11 minimum then sits near 2.40 GHz at tt.
set c_tune_extra 40e-15    ;# F
set vds         0.5        ;# V, M1 drain (node x)
set length_um   0.15
set finger_w_um 5.0
set diff_ext_um 0.29       ;# drain and source diffusion length per finger
set vgs_start   0.30
set vgs_step    0.01
set vgs_count   61
set id_min      1.5e-3
set id_budget   4.0e-3     ;# A, M1 and cascodes within the power budget
set id_step     0.25e-3
set lg_max_nh   8        ;# keeps the gate coil self-resonance above 5 GHz
set coil_q      8
set coil_c_per_nh 15e-15   ;# F of parallel capacitance per nH of nominal inductance
set noise_corr  0.395      ;# |c| between gate and drain noise
set ref_current 100e-6
set mirror_ratio 35
# The 35:1 mirror from the 100 uA reference fixes M1's current at 3.5 mA,
# which sits inside the budget, so the search stops there.
set id_max [expr {min($id_budget, $mirror_ratio*$ref_current)}]
set temp_c      27
set temp_hot_c  85
set t_source    290      ;# K, reference temperature of the source
set r_sense     1        ;# ohm, noiseless drain sense resistor

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]
set w0 [expr {2*$pi*$f0}]

set work [file join $root build sizing run]
set esd_file [file join $root circuits lna_esd.sp]
set choice_file [file join $root sizing choice.tcl]
set doc_file [file join $root doc sizing.rst]

proc fail {message} {
    puts stderr "size_input: $message"
    exit 1
}

proc finite {value} {
    if {![string is double -strict $value]} {return 0}
    if {[catch {expr {abs($value) < 1e300}} ok]} {return 0}
    return $ok
}

# Sweep deck
# X2 measures gd0 at Vds = 0 and gets its gate through a buffer, so the .ac
# gate current belongs to X1 alone. The noise loop runs one .noise per bias
# because .noise has no DC sweep of its own.
proc kit_lib {} {
    global env
    if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {fail "cannot read $lib"}
    return $lib
}

proc write_deck {path} {
    global length_um finger_w_um diff_ext_um vds vgs_start vgs_step vgs_count
    global f0 temp_c r_sense work
    set lib [kit_lib]

    set area [expr {$finger_w_um*$diff_ext_um}]
    set perim [expr {2*($finger_w_um + $diff_ext_um)}]
    set geometry "w=$finger_w_um l=$length_um nf=1 ad=$area as=$area pd=$perim ps=$perim"
    # half a step past the last point so rounding cannot drop it
    set vgs_stop [expr {$vgs_start + ($vgs_count - 0.5)*$vgs_step}]
    set m1 "@m.x1.msky130_fd_pr__nfet_01v8"
    set m2 "@m.x2.msky130_fd_pr__nfet_01v8"
    set op_vectors {}
    foreach name {id gm gds cgg cgso cgdo cgbo} {lappend op_vectors "$m1\[$name\]"}
    lappend op_vectors "$m2\[gds\]"
    set op_list [join $op_vectors]
    set op_file [file join $work op.dat]
    set noise_file [file join $work noise.dat]

    set deck [subst -nocommands {* nfet_01v8 unit finger sweep for the LNA input device
.lib "$lib" tt
.temp $temp_c

vg g 0 dc $vgs_start ac 1
vd dd 0 $vds
rsense dd d $r_sense noisy=0
x1 d g 0 0 sky130_fd_pr__nfet_01v8 $geometry

egate g2 0 g 0 1
vzero z 0 0
x2 z g2 0 0 sky130_fd_pr__nfet_01v8 $geometry

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save $op_list
dc vg $vgs_start $vgs_stop $vgs_step
wrdata $op_file $op_list
destroy all
delete all

let index = 0
while index < $vgs_count
  let vgs = $vgs_start + $vgs_step*index
  alter vg dc = \$&vgs
  noise v(d) vg lin 1 $f0 $f0
  ac lin 1 $f0 $f0
  let cgate = real(-imag(i(vg))/(2*pi*frequency))
  wrdata $noise_file vgs noise1.onoise_spectrum cgate
  set appendwrite
  unset wr_vecnames
  destroy all
  let index = index + 1
end
quit
.endc
.end
}]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    return [list $op_file $noise_file]
}

# Protection deck
# The admittance at rf_in is read behind the 50 ohm source, which holds the
# pad at the gate pad's DC level of 0 V.
proc write_esd_deck {path} {
    global f0 temp_c rs work esd_file
    set lib [kit_lib]
    set out_file [file join $work esd.dat]
    set deck [subst -nocommands {* lna_esd shunt admittance at rf_in
.lib "$lib" tt
.include "$esd_file"
.temp $temp_c

vs src 0 dc 0 ac 1
rs src rf_in $rs
vdd vdd 0 1.8
x1 rf_in vdd 0 0 lna_esd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 $f0 $f0
let y = -i(vs)/v(rf_in)
let cp = real(imag(y)/(2*pi*frequency))
let gp = real(real(y))
wrdata $out_file cp gp
quit
.endc
.end
}]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    return $out_file
}

proc run_ngspice {deck_file log_file} {
    if {[catch {exec ngspice -b -o $log_file $deck_file} message]} {
        # ngspice writes notes to stderr, so only a non-zero exit is fatal
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            fail "ngspice failed, see $log_file: $message"
        }
    }
}

# Table reader
# Returns a list of dicts, one per row, keyed by the header names. A row that
# is short or holds a non-finite number stops the run.
proc read_table {path expected_rows} {
    if {![file exists $path]} {fail "$path was not written"}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path: row [expr {[llength $rows] + 1}] has [llength $fields] fields, expected [llength $names]"
        }
        foreach value $fields {
            if {![finite $value]} {fail "$path: non-finite value '$value'"}
        }
        set row {}
        foreach name $names value $fields {dict set row $name $value}
        lappend rows $row
    }
    if {[llength $rows] != $expected_rows} {
        fail "$path: [llength $rows] rows, expected $expected_rows"
    }
    return $rows
}

proc column {row name} {
    if {![dict exists $row $name]} {fail "column $name missing"}
    return [dict get $row $name]
}

# Coil model
# The nominal l is what the netlist carries. At f0 the coil looks like l/a in
# series with R/a^2, where a = 1 - (f0/f_srf)^2.
proc coil_a {l} {
    global w0 coil_c_per_nh
    expr {1.0 - $w0*$w0*$l*$l*$coil_c_per_nh/1e-9}
}

proc coil_srf {l} {
    global pi coil_c_per_nh
    expr {1.0/(2*$pi*$l*sqrt($coil_c_per_nh/1e-9))}
}

# l_eff = l/(1 - k l^2) solved for l, with k = w0^2 C/l.
proc coil_nominal {l_eff} {
    global w0 coil_c_per_nh
    set k [expr {$w0*$w0*$coil_c_per_nh/1e-9}]
    expr {(sqrt(1.0 + 4*$k*$l_eff*$l_eff) - 1.0)/(2*$k*$l_eff)}
}

# Noise factor
# Inductively degenerated stage after Shaeffer and Lee, with the series loss of
# both coils added.
proc noise_factor {gm cgs gamma alpha r_loss} {
    global w0 rs noise_corr
    set wt [expr {$gm/$cgs}]
    set q_in [expr {1.0/(2*$rs*$w0*$cgs)}]
    set delta [expr {2*$gamma}]
    set gate [expr {$delta*$alpha*$alpha/(5*$gamma)}]
    set chi [expr {1 + 2*$noise_corr*$q_in*sqrt($gate) + $gate*(1 + $q_in*$q_in)}]
    expr {1 + $r_loss/$rs + ($gamma/$alpha)*$gm*$rs*($w0/$wt)**2*$chi}
}

proc db {factor} {expr {10*log10($factor)}}

proc fmt {pattern value} {format $pattern $value}

# Design at one bias point and one width
# Returns a dict, with "reject" set when the input cannot be matched with a
# gate coil under the size limit.
proc design {point width} {
    global finger_w_um c_wire rs w0 c_in coil_q lg_max_nh temp_hot_c t_source l_bond r_bond c_tune_extra
    global l_shunt
    set scale [expr {$width/$finger_w_um}]
    set id [expr {[dict get $point id]*$scale}]
    set gm [expr {[dict get $point gm]*$scale}]
    set cgs [expr {[dict get $point cgg]*$scale + $c_wire}]
    set ls_eff [expr {$rs*$cgs/$gm}]
    set l_total [expr {(1.0/($w0*($cgs + $c_tune_extra)) + 1.0/($w0*$c_in))/$w0}]
    set lg_eff [expr {$l_total - $ls_eff - $l_bond + $l_shunt}]
    set result [dict create width $width id $id gm $gm cgs $cgs \
        ls_eff $ls_eff lg_eff $lg_eff reject ""]
    if {$lg_eff <= 0} {
        dict set result reject "Ls alone exceeds the resonant inductance"
        return $result
    }
    set lg [coil_nominal $lg_eff]
    set ls [coil_nominal $ls_eff]
    dict set result lg $lg
    dict set result ls $ls
    if {$lg*1e9 >= $lg_max_nh} {
        dict set result reject "Lg above $lg_max_nh nH"
        return $result
    }
    set r_lg [expr {$w0*$lg_eff/$coil_q}]
    set r_ls [expr {$w0*$ls_eff/$coil_q}]
    set f [noise_factor $gm $cgs [dict get $point gamma] [dict get $point alpha] [expr {$r_lg + $r_ls + $r_bond}]]
    set f_hot [expr {1 + ($f - 1)*($temp_hot_c + 273.15)/$t_source}]
    dict set result r_lg $r_lg
    dict set result r_ls $r_ls
    dict set result f $f
    dict set result f_hot $f_hot
    return $result
}

# Shunt capacitance at rf_in
# The protection block sits across the input port, ahead of C_in and Lg, so
# the input cannot be centred without it.
if {![file isfile $esd_file]} {
    fail "circuits/lna_esd.sp is missing, so the shunt capacitance at rf_in\
        cannot be measured and Lg cannot be centred"
}
file delete -force $work
file mkdir $work
set esd_deck [file join $work esd.spice]
set esd_out [write_esd_deck $esd_deck]
set started [clock milliseconds]
run_ngspice $esd_deck [file join $work esd.log]
set esd_seconds [expr {([clock milliseconds] - $started)/1000.0}]
set esd_row [lindex [read_table $esd_out 1] 0]
set c_p [column $esd_row cp]
set g_p [column $esd_row gp]
if {!($c_p > 0)} {fail "shunt capacitance at rf_in reads [expr {$c_p*1e15}] fF, not a positive value"}

# The series branch's real part is Rs by design (Ls_eff below), and the
# branch resonates at f0, so C_p asks for X of extra reactance there. That
# goes to Lg's effective inductance, before the nominal value is solved.
if {[catch {shunt::added_inductance $f0 $c_p $rs} l_shunt]} {fail $l_shunt}

# Run ngspice
set deck_file [file join $work sweep.spice]
lassign [write_deck $deck_file] op_file noise_file
set log_file [file join $work ngspice.log]
set started [clock milliseconds]
run_ngspice $deck_file $log_file
set sim_seconds [expr {([clock milliseconds] - $started)/1000.0}]

set op_rows [read_table $op_file $vgs_count]
set noise_rows [read_table $noise_file $vgs_count]

# Per-finger table
set kt [expr {$boltzmann*($temp_c + 273.15)}]
set m1 "@m.x1.msky130_fd_pr__nfet_01v8"
set m2 "@m.x2.msky130_fd_pr__nfet_01v8"
set points {}
foreach op $op_rows noise $noise_rows {
    set vgs [column $op v-sweep]
    if {abs([column $noise vgs] - $vgs) > 1e-6} {
        fail "noise run at Vgs = [column $noise vgs] does not line up with the sweep at $vgs"
    }
    set id [column $op $m1\[id\]]
    set gm [column $op $m1\[gm\]]
    set gds [column $op $m1\[gds\]]
    set gd0 [column $op $m2\[gds\]]
    # BSIM4 leaves the overlap capacitances out of cgg, so they are added here
    # and the sum is held against the gate admittance from the .ac run.
    set cgg [expr {[column $op $m1\[cgg\]] + [column $op $m1\[cgso\]] \
        + [column $op $m1\[cgdo\]] + [column $op $m1\[cgbo\]]}]
    set cgg_ac [column $noise cgate]
    if {$id <= 0 || $gm <= 0 || $cgg <= 0 || $gd0 <= 0} {
        fail "non-positive id, gm, cgg or gd0 at Vgs = $vgs"
    }
    if {abs($cgg/$cgg_ac - 1) > 0.03} {
        fail "gate capacitance at Vgs = $vgs is [expr {$cgg*1e15}] fF from the operating point\
            but [expr {$cgg_ac*1e15}] fF from .ac"
    }
    # The sense resistor sits in parallel with the channel output resistance.
    set s_id [expr {([column $noise noise1.onoise_spectrum]*(1 + $r_sense*$gds)/$r_sense)**2}]
    set gamma [expr {$s_id/(4*$kt*$gd0)}]
    set ft [expr {$gm/(2*$pi*$cgg)}]
    lappend points [dict create vgs $vgs id $id gm $gm gds $gds cgg $cgg gd0 $gd0 \
        gamma $gamma alpha [expr {$gm/$gd0}] gm_id [expr {$gm/$id}] ft $ft \
        fom [expr {$gm*$ft/$id}] id_w [expr {$id/($finger_w_um*1e-6)}]]
}

# Noise over the bias and current grid
set id_values {}
for {set step 0} {$id_min + $step*$id_step <= $id_max + 1e-12} {incr step} {
    lappend id_values [expr {$id_min + $step*$id_step}]
}
set candidates {}
set grid {}
foreach point $points {
    set row {}
    foreach id $id_values {
        set width [expr {$id/[dict get $point id_w]}]
        set result [design $point [expr {$width*1e6}]]
        dict set result point $point
        dict set result id_target $id
        lappend row $result
        if {[dict get $result reject] eq ""} {lappend candidates $result}
    }
    lappend grid $row
}
if {[llength $candidates] == 0} {fail "no bias point meets the current and Lg limits"}
set candidates [lsort -command {apply {{a b} {
    expr {[dict get $a f] < [dict get $b f] ? -1 : [dict get $a f] > [dict get $b f]}
}}} $candidates]
set best [lindex $candidates 0]
set point [dict get $best point]

# Whole fingers
# Rounding keeps the bias point, so the current moves with the finger count.
# M1 takes a whole multiple of 35 fingers, so the reference slice is whole.
# The mirror then sets 3.5 mA, so each width is taken at the bias point
# whose current density gives that current.
set slices [expr {[dict get $best width]/$finger_w_um/$mirror_ratio}]
set chosen ""
foreach ref_count [lsort -unique [list [expr {max(1, int(floor($slices)))}] [expr {int(ceil($slices))}]]] {
    set width [expr {$ref_count*$mirror_ratio*$finger_w_um}]
    set density [expr {$id_max/($width*1e-6)}]
    set nearest [lindex [lsort -real -index 0 [lmap candidate $points {
        list [expr {abs([dict get $candidate id_w] - $density)}] $candidate
    }]] 0 1]
    set trial [design $nearest $width]
    if {[dict get $trial reject] ne ""} continue
    if {$chosen eq "" || [dict get $trial f] < [dict get $chosen f]} {
        set chosen $trial
        set point $nearest
        set ref_fingers $ref_count
    }
}
if {$chosen eq ""} {fail "no whole multiple of $mirror_ratio fingers gives a usable input"}
set fingers [expr {$ref_fingers*$mirror_ratio}]
if {[dict get $chosen reject] ne ""} {
    fail "rounded to $fingers fingers the choice is rejected: [dict get $chosen reject]"
}
set ratio [expr {double($fingers)/$ref_fingers}]

# Summary rows, shared by the console and the page
set summary [list \
    [list "M1 fingers" $fingers ""] \
    [list "Finger width" [fmt %.2f $finger_w_um] um] \
    [list "Total width" [fmt %.1f [expr {$fingers*$finger_w_um}]] um] \
    [list "Drain current" [fmt %.3f [expr {[dict get $chosen id]*1e3}]] mA] \
    [list "gm/ID" [fmt %.2f [dict get $point gm_id]] 1/V] \
    [list "Vgs" [fmt %.3f [dict get $point vgs]] V] \
    [list "gm" [fmt %.2f [expr {[dict get $chosen gm]*1e3}]] mS] \
    [list "Cgs (with wiring)" [fmt %.1f [expr {[dict get $chosen cgs]*1e15}]] fF] \
    [list "fT of the device" [fmt %.2f [expr {[dict get $point ft]/1e9}]] GHz] \
    [list "fT with wiring" [fmt %.2f [expr {[dict get $chosen gm]/(2*$pi*[dict get $chosen cgs])/1e9}]] GHz] \
    [list "F at $temp_c C" [fmt %.3f [dict get $chosen f]] ""] \
    [list "NF at $temp_c C" [fmt %.2f [db [dict get $chosen f]]] dB] \
    [list "F at $temp_hot_c C" [fmt %.3f [dict get $chosen f_hot]] ""] \
    [list "NF at $temp_hot_c C" [fmt %.2f [db [dict get $chosen f_hot]]] dB] \
    [list "Ls effective" [fmt %.3f [expr {[dict get $chosen ls_eff]*1e9}]] nH] \
    [list "Ls nominal" [fmt %.3f [expr {[dict get $chosen ls]*1e9}]] nH] \
    [list "Shunt C at rf_in" [fmt %.1f [expr {$c_p*1e15}]] fF] \
    [list "Lg added for the shunt C" [fmt %.3f [expr {$l_shunt*1e9}]] nH] \
    [list "Lg effective" [fmt %.3f [expr {[dict get $chosen lg_eff]*1e9}]] nH] \
    [list "Lg nominal" [fmt %.3f [expr {[dict get $chosen lg]*1e9}]] nH] \
    [list "Lg self-resonance" [fmt %.2f [expr {[coil_srf [dict get $chosen lg]]/1e9}]] GHz] \
    [list "Lg series R effective" [fmt %.2f [dict get $chosen r_lg]] ohm] \
    [list "Ls series R effective" [fmt %.3f [dict get $chosen r_ls]] ohm] \
    [list "gamma" [fmt %.3f [dict get $point gamma]] ""] \
    [list "alpha" [fmt %.3f [dict get $point alpha]] ""] \
    [list "Mirror reference fingers" $ref_fingers ""] \
    [list "Mirror reference width" [fmt %.1f [expr {$ref_fingers*$finger_w_um}]] um] \
    [list "Mirror ratio" [fmt %.2f $ratio] ""] \
    [list "ID from a 100 uA reference" [fmt %.3f [expr {$ratio*$ref_current*1e3}]] mA] \
    [list "Reference for the chosen ID" [fmt %.1f [expr {[dict get $chosen id]/$ratio*1e6}]] uA] \
]

# choice.tcl
set channel [open $choice_file w]
puts $channel "# Generated by sizing/size_input.tcl, do not edit by hand."
foreach {name value} [list \
    m1_fingers $fingers \
    m1_finger_w_um $finger_w_um \
    m1_l_um $length_um \
    m1_w_um [fmt %.2f [expr {$fingers*$finger_w_um}]] \
    m1_id_ma [fmt %.4f [expr {[dict get $chosen id]*1e3}]] \
    m1_vgs_v [fmt %.3f [dict get $point vgs]] \
    m1_gm_ms [fmt %.3f [expr {[dict get $chosen gm]*1e3}]] \
    m1_cgs_ff [fmt %.2f [expr {[dict get $chosen cgs]*1e15}]] \
    ls_nh [fmt %.4f [expr {[dict get $chosen ls]*1e9}]] \
    ls_eff_nh [fmt %.4f [expr {[dict get $chosen ls_eff]*1e9}]] \
    lg_nh [fmt %.4f [expr {[dict get $chosen lg]*1e9}]] \
    lg_eff_nh [fmt %.4f [expr {[dict get $chosen lg_eff]*1e9}]] \
    c_in_pf [fmt %.2f [expr {$c_in*1e12}]] \
    ref_fingers $ref_fingers \
    ref_w_um [fmt %.2f [expr {$ref_fingers*$finger_w_um}]] \
    mirror_ratio [fmt %.4f $ratio] \
    ref_current_ua [fmt %.1f [expr {$ref_current*1e6}]] \
    nf_db [fmt %.3f [db [dict get $chosen f]]] \
    nf_hot_db [fmt %.3f [db [dict get $chosen f_hot]]] \
] {
    puts $channel [format "set %-15s %s" $name $value]
}
close $channel

# doc/sizing.rst
set sweep_rows {}
set index 0
foreach p $points {
    if {$index % 5 == 0} {
        lappend sweep_rows [list [fmt %.2f [dict get $p vgs]] \
            [fmt %.3g [dict get $p id_w]] \
            [fmt %.2f [dict get $p gm_id]] \
            [fmt %.3g [expr {[dict get $p ft]/1e9}]] \
            [fmt %.3g [expr {[dict get $p fom]/1e9}]] \
            [fmt %.2f [expr {[dict get $p cgg]*1e15}]] \
            [fmt %.2f [dict get $p gamma]] \
            [fmt %.2f [dict get $p alpha]]]
    }
    incr index
}

set grid_header [list "Vgs (V)" "gm/ID (1/V)"]
foreach id $id_values {lappend grid_header [fmt %.2f [expr {$id*1e3}]]}
set grid_rows {}
foreach p $points row $grid {
    set cells [list [fmt %.2f [dict get $p vgs]] [fmt %.2f [dict get $p gm_id]]]
    set any 0
    foreach result $row {
        if {[dict get $result reject] eq ""} {
            lappend cells [fmt %.2f [db [dict get $result f]]]
            set any 1
        } else {
            lappend cells ".."
        }
    }
    if {$any} {lappend grid_rows $cells}
}

set best_rows {}
foreach result [lrange $candidates 0 7] {
    set p [dict get $result point]
    lappend best_rows [list [fmt %.2f [dict get $p vgs]] [fmt %.2f [dict get $p gm_id]] \
        [fmt %.2f [expr {[dict get $result id_target]*1e3}]] \
        [fmt %.0f [dict get $result width]] \
        [fmt %.0f [expr {[dict get $result cgs]*1e15}]] \
        [fmt %.2f [expr {[dict get $result lg]*1e9}]] \
        [fmt %.2f [dict get $result r_lg]] \
        [fmt %.2f [db [dict get $result f]]] \
        [fmt %.2f [db [dict get $result f_hot]]]]
}

set choice_rows {}
foreach line $summary {
    lassign $line name value unit
    lappend choice_rows [list $name $value [expr {$unit eq "" ? "-" : $unit}]]
}

if {[dict get $best id_target] >= $id_max - 1e-9} {
    set budget_note "\nThe noise factor still falls with current at the top of the grid, so the\n[fmt %g [expr {$id_max*1e3}]] mA that the mirror sets is also the drain current."
} else {
    set budget_note ""
}

set lg_example 7e-9
set example_a [coil_a $lg_example]
set example_r [expr {$w0*$lg_example*$example_a/$coil_q}]

set page [subst {.. Generated by sizing/size_input.tcl. Do not edit this page by hand,
.. rerun the script instead (tclsh sizing/size_input.tcl from the project root).

Input stage sizing
==================

The input of mudlark-gain is an inductively degenerated cascode stage. The
50 ohm source drives the gate of M1 (sky130_fd_pr__nfet_01v8, L = $length_um um)
through the coupling capacitor C_in ([fmt %g [expr {$c_in*1e12}]] pF) and the gate
coil Lg, and the source of M1 returns to ground through Ls. The cascode holds
the drain of M1 near $vds V. We pick the width and current of M1 for the least
noise factor at [fmt %g [expr {$f0/1e9}]] GHz within the [fmt %g [expr {$id_budget*1e3}]] mA budget, where a
35:1 mirror from the 100 uA reference sets [fmt %g [expr {$id_max*1e3}]] mA,
then set Ls for a 50 ohm real input and Lg for resonance.

Device sweep
------------

One finger of M1 (w = $finger_w_um um, nf = 1, drain and source areas of
[fmt %.2f [expr {$finger_w_um*$diff_ext_um}]] um\u00b2) is swept in ngspice at Vds = $vds V and
$temp_c C, typical models, with Vgs from $vgs_start V to
[fmt %.2f [expr {$vgs_start + ($vgs_count - 1)*$vgs_step}]] V in [expr {round($vgs_step*1e3)}] mV steps.
The channel conductance gd0 is taken from a second finger at Vds = 0, so
alpha = gm/gd0. The drain current noise is measured with a .noise run at
[fmt %g [expr {$f0/1e9}]] GHz, with the drain returned to the $vds V supply through a
noiseless [fmt %g $r_sense] ohm resistor, and gamma = S_id/(4kT gd0). Note that alpha
is above 1 over most of the range because drain-induced barrier lowering raises
gm at Vds = $vds V above the conductance at Vds = 0. Gamma rises steeply in weak
inversion, where the body and drain resistances of the model add to the drain
noise; those points lie far from any usable design.

BSIM4 reports cgg without the overlap capacitances, so Cgg below is cgg plus
cgso, cgdo and cgbo. The script checks this sum against the gate admittance of
an .ac run at every point and stops if they differ by more than 3 %. The fT
column is the device alone, without gate wiring. Every fifth point is listed.

[rst::table {"Vgs (V)" "ID/W (uA/um)" "gm/ID (1/V)" "fT (GHz)" "gm fT/ID (GHz/V)" "Cgg (fF)" "gamma" "alpha"} $sweep_rows]

Coil model
----------

Lg, Ls and Ld are modelled as a nominal inductance l in series with R, both in
parallel with [fmt %g [expr {$coil_c_per_nh*1e15}]] fF per nH of l, which puts the self-resonance near
41.1 GHz/l\[nH\]. With a = 1 - (f0/f_srf)\u00b2, R is set to 2 pi f0 l a/$coil_q, so at f0
the coil acts as l/a in series with R/a\u00b2 and its Q is exactly $coil_q. The sizing
works with these effective values and converts back to the nominal l that the
netlist carries. For example, a 7 nH coil has a = [fmt %.3f $example_a], an
effective inductance of [fmt %.2f [expr {$lg_example/$example_a*1e9}]] nH and an
effective series resistance of [fmt %.1f [expr {$example_r/$example_a**2}]] ohm,
against [fmt %.1f $example_r] ohm for R itself. Lg must stay below
$lg_max_nh nH nominal, which keeps its self-resonance above 5 GHz.

Noise factor
------------

For each bias point and drain current the width follows from the current
density. The gate capacitance Cgs is Cgg of M1 plus [fmt %g [expr {$c_wire*1e15}]] fF of gate wiring.
The drain of M1 is taken as AC ground, so the Miller multiplication of the
gate-drain overlap by the cascode is not counted here and will show up in the
testbench. Then

* Ls_eff = Rs Cgs/gm, which makes the real part of the input impedance 50 ohm,
* Lg_eff + L_bond + Ls_eff = 1/(w0\u00b2 (Cgs + C_x)) + 1/(w0\u00b2 C_in) + L_p, which resonates the input at f0 behind the protection,
* R_Lg = w0 Lg_eff/$coil_q and R_Ls = w0 Ls_eff/$coil_q.

C_x ([fmt %g [expr {$c_tune_extra*1e15}]] fF) is the Miller share of cgdo through node x and the
pad's wiring. It tunes the input without entering gm Ls/Cgs. Its value is
fitted against the whole LNA's sparam testbench, where the S11 minimum then
sits near 2.40 GHz at tt and S11 stays under -19 dB over the band at every
corner with the extracted core. The gate wiring is the extracted core's
85 fF and 30 fF more to the pad.

The input stage's ground downbond (L_bond = [fmt %g [expr {$l_bond*1e9}]] nH, R_bond = [fmt %g $r_bond] ohm)
is in series with the gate loop, not with Ls, because the drain current of
both gain modes closes on chip through the tank's and the dump node's decaps
and only the gate current leaves through the bond. Lg gives up that much
inductance, and R_bond joins the coil losses.

The protection block (circuits/lna_esd.sp) puts its diodes and the pad
across rf_in, ahead of C_in and Lg. The script measures that shunt
capacitance first, with an .ac run of the block alone at [fmt %g [expr {$f0/1e9}]] GHz and
$temp_c C, typical models, rf_in held at 0 V through the 50 ohm source, vdd at
1.8 V and both grounds at 0 V. It reads C_p = [fmt %.1f [expr {$c_p*1e15}]] fF
(with [fmt %.3g [expr {$g_p*1e6}]] uS in parallel). Behind C_p, the series branch
R + jX has a real admittance when::

    X = (1 - sqrt(1 - 4 (w0 C_p R)\u00b2))/(2 w0 C_p), about w0 C_p R\u00b2,

with R = Rs, the real part that Ls_eff gives the branch. The branch is
otherwise resonant at f0, so Lg_eff grows by L_p = X/w0 = [fmt %.3f [expr {$l_shunt*1e9}]] nH, and the
nominal Lg is solved from that effective value. The port then sees
(R\u00b2 + X\u00b2)/R, [fmt %.2f [expr {($rs*$rs + ($w0*$l_shunt)**2)/$rs}]] ohm. Without the block's netlist the script stops,
because no shunt capacitance can be assumed.

The noise factor follows Shaeffer and Lee, "A 1.5-V, 1.5-GHz CMOS low noise
amplifier" (section on the noise of the inductively degenerated stage), with
the coil loss added::

    F   = 1 + (R_Lg + R_Ls + R_bond)/Rs + (gamma/alpha) gm Rs (w0/wT)\u00b2 chi
    chi = 1 + 2|c| Q_L sqrt(delta alpha\u00b2/(5 gamma)) + (delta alpha\u00b2/(5 gamma))(1 + Q_L\u00b2)

Here Q_L = 1/(2 Rs w0 Cgs), delta = 2 gamma and the magnitude of the gate-drain
noise correlation c is $noise_corr. The source is
referred to [fmt %g $t_source] K. The circuit runs up to [fmt %g $temp_hot_c] C, so F at that temperature
scales every term after the 1 by [format %.0f [expr {$temp_hot_c + 273.15}]]/[format %.0f $t_source].

The table gives NF in dB over the grid, with one column per drain current in mA.
Entries marked ".." need Lg of $lg_max_nh nH or more, or an Ls larger than the whole
resonant inductance. Rows with no usable entry are left out.

[rst::table $grid_header $grid_rows]

The best candidates on the grid are listed below (W in um, Cgs in fF, Lg
nominal in nH, R_Lg effective in ohm).

[rst::table [list "Vgs (V)" "gm/ID (1/V)" "ID (mA)" "W" "Cgs" "Lg" "R_Lg" "NF $temp_c C (dB)" "NF $temp_hot_c C (dB)"] $best_rows]

Chosen sizing
-------------

The grid optimum is rounded to whole fingers at the same bias point, so the
drain current follows the finger count. The bias mirror reference uses the same
finger at [fmt %g [expr {$ref_current*1e6}]] uA, sized for a $mirror_ratio:1 ratio and rounded to
whole fingers. The values are also written to sizing/choice.tcl.
$budget_note

[rst::table {Quantity Value Unit} $choice_rows]
}]

file mkdir [file dirname $doc_file]
set channel [open $doc_file w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel $page
close $channel

# Console
puts "shunt C at rf_in: [fmt %.1f [expr {$c_p*1e15}]] fF from circuits/lna_esd.sp in [fmt %.1f $esd_seconds] s,\
    Lg effective grows by [fmt %.3f [expr {$l_shunt*1e9}]] nH"
puts "ngspice sweep: $vgs_count points in [fmt %.1f $sim_seconds] s"
puts "candidates within [expr {$id_max*1e3}] mA and Lg < $lg_max_nh nH: [llength $candidates]"
puts "grid optimum: Vgs [fmt %.3f [dict get $point vgs]] V, ID [fmt %.2f [expr {[dict get $best id_target]*1e3}]] mA,\
    W [fmt %.1f [dict get $best width]] um, NF [fmt %.3f [db [dict get $best f]]] dB"
foreach line $summary {
    lassign $line name value unit
    puts [format "  %-30s %10s %s" $name $value $unit]
}
puts "wrote sizing/choice.tcl and doc/sizing.rst"
