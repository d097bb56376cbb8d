# Deck pieces of the model's block runs

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. measure rf.tcl]
source [file join $here .. benches model_blocks.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Element value on the line that starts with name
proc element {text name} {
    if {![regexp -line "^$name\\s.*\\s(\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# Admittance of a lumped load, measured by ngspice with 1 V across it
proc simulated {admittance frequency} {
    set folder [file join [temporaryDirectory] blocks-[pid]]
    file mkdir $folder
    set deck [file join $folder load.sp]
    set channel [open $deck w]
    puts $channel "* lumped load
Vdrive node 0 dc 0 ac 1
[blocks::lumped_load test node 0 $admittance $frequency]
.control
set wr_vecnames
set wr_singlescale
ac lin 3 [expr {0.99 * $frequency}] [expr {1.01 * $frequency}]
let current = -i(vdrive)
let current_re = real(current)
let current_im = imag(current)
wrdata [file join $folder load.txt] current_re current_im
.endc
.end"
    close $channel
    exec ngspice -b $deck >& [file join $folder load.log]
    set table [rf::read_table [file join $folder load.txt] 3]
    set frequencies [rf::column $table frequency]
    set result [list [rf::at $frequencies [rf::column $table current_re] $frequency] \
        [rf::at $frequencies [rf::column $table current_im] $frequency]]
    file delete -force $folder
    return $result
}

# At 1 GHz, B = 2 pi 1e9 * 100 fF and B = -1 / (2 pi 1e9 * 100 nH)
set omega [expr {2.0 * acos(-1.0) * 1e9}]
set b_capacitive [expr {$omega * 100e-15}]
set b_inductive [expr {-1.0 / ($omega * 100e-9)}]

test blocks-1 {a positive susceptance becomes a capacitance of known value} -body {
    set text [blocks::lumped_load core node vss [list 1e-3 $b_capacitive] 1e9]
    list [format %.6g [element $text Gcore]] [format %.6g [element $text Ccore]] \
        [regexp -line {^Lcore\s} $text] [element $text Cblock_core]
} -result {0.001 1e-13 0 100n}

test blocks-2 {a negative susceptance becomes an inductance, a negative conductance stays} -body {
    set text [blocks::lumped_load follower node vss [list -5e-4 $b_inductive] 1e9]
    list [format %.6g [element $text Gfollower]] [format %.6g [element $text Lfollower]] \
        [regexp -line {^Cfollower\s} $text]
} -result {-0.0005 1e-07 0}

test blocks-3 {ngspice reads back both admittances} -body {
    set results {}
    foreach admittance [list [list 1e-3 $b_capacitive] [list -5e-4 $b_inductive]] {
        lassign [simulated $admittance 1e9] g b
        lappend results [expr {abs($g - [lindex $admittance 0]) < 1e-8}] \
            [expr {abs($b - [lindex $admittance 1]) < 1e-4 * abs([lindex $admittance 1])}]
    }
    set results
} -result {1 1 1 1}

test blocks-4 {a garbled admittance or frequency fails} -body {
    set results {}
    foreach admittance {{1e-3} {1e-3 2e-3 3e-3} {abc 1e-3} {1e-3 nan} {}} {
        lappend results [catch {blocks::lumped_load core node vss $admittance 1e9}]
    }
    foreach frequency {0 -1e9 abc} {
        lappend results [catch {blocks::lumped_load core node vss {1e-3 1e-3} $frequency}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test blocks-5 {the tank wire is read from the lna cell} -body {
    blocks::tank_wire [read_case lna_cell.sp]
} -result 40f

test blocks-6 {a missing, repeated or misplaced tank wire fails} -body {
    list [catch {blocks::tank_wire "* no wire\n"} message] $message \
        [catch {blocks::tank_wire [read_case lna_cell_two_wires.sp]} message] $message \
        [catch {blocks::tank_wire [read_case lna_cell_wire_elsewhere.sp]} message] $message
} -match glob -result {1 {*0 Cw_tank lines*} 1 {*2 Cw_tank lines*} 1 {*not from tank to vss*}}

test blocks-7 {the package follows the pins, with the suffix on every node} -body {
    blocks::package_text {vdd vss_out} _hg
} -result {Vsupply_hg supply_hg 0 {vdd}
Lbond_hg supply_hg bond_hg {lbond_vdd}
Rbond_hg bond_hg vdd_hg {rbond_vdd}
Lgnd_out_hg vss_out_hg gnd_out_hg {lbond_gnd}
Rgnd_out_hg gnd_out_hg 0 {rbond_gnd}
}

test blocks-8 {an unknown pin or an empty column list fails} -body {
    list [catch {blocks::package_text {vdd gain}}] [catch {blocks::ac_columns out.txt {}}]
} -result {1 1}

test blocks-9 {complex vectors are written as re and im columns} -body {
    blocks::ac_columns core.txt {current port}
} -result {let current_re = real(current)
let current_im = imag(current)
let port_re = real(port)
let port_im = imag(port)
wrdata core.txt current_re current_im port_re port_im
}


# Calibration on a stand-in whose gain peaks at one code

proc calibrated_code {peak} {
    set folder [file join [temporaryDirectory] calibration-[pid]]
    file mkdir $folder
    set deck [file join $folder calibration.sp]
    set channel [open $deck w]
    puts $channel "* calibration
Vtrim0 code0 0 0
Vtrim1 code1 0 0
Vtrim2 code2 0 0
Vcopy0 copy0 0 0
Vcopy1 copy1 0 0
Vcopy2 copy2 0 0
Bcode code 0 v = v(code0) + 2 * v(code1) + 4 * v(code2)
Vin in 0 dc 0 ac 1
Bout out 0 v = v(in) / (1 + (v(code) - $peak) ** 2)
Rout out 0 1k
.control
[blocks::calibration {vtrim%d vcopy%d} v(out) 1.0]
op
let copy = v(copy0) + 2 * v(copy1) + 4 * v(copy2)
echo \"calibrated \$&const.trim_code copy \$&copy\"
.endc
.end"
    close $channel
    try {
        exec ngspice -b $deck >& [file join $folder calibration.log]
        set channel [open [file join $folder calibration.log]]
        set log [read $channel]
        close $channel
    } finally {
        file delete -force $folder
    }
    if {![regexp {calibrated (\S+) copy (\S+)} $log -> code copy]} {
        error "no calibration line in the log: $log"
    }
    return [list [expr {round($code)}] [expr {round($copy)}]]
}

test calibration-peak-low {the code of the largest gain, and the copy follows} -body {
    calibrated_code 1
} -result {1 1}

test calibration-peak-high {a peak at the other end of the range} -body {
    calibrated_code 6
} -result {6 6}

test calibration-no-sources {a calibration without sources fails} -body {
    blocks::calibration {} v(out) 1.8
} -returnCodes error -match glob -result {*no trim sources*}

test calibration-no-bit {a source format without its bit fails} -body {
    blocks::calibration {vtrim} v(out) 1.8
} -returnCodes error -match glob -result {*has no %d*}

cleanupTests
