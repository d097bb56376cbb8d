# Netlists against the sizing choice

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]

# choice.tcl holds only set lines, so a safe interpreter reads it
set choice [interp create -safe]
$choice invokehidden source [file join $root sizing choice.tcl]

proc chosen {name} {
    global choice
    $choice eval [list set $name]
}

proc device {file name} {
    global root
    set channel [open [file join $root circuits $file]]
    set text [string map [list "\n+" ""] [read $channel]]
    close $channel
    if {![regexp -line "^$name\\s.*$" $text line]} {
        error "no $name in circuits/$file"
    }
    return $line
}

proc value {line key} {
    if {![regexp "\\s$key=(\[0-9.\]+)n?\\s" "$line " -> number]} {
        error "no $key= in: $line"
    }
    return $number
}

test sizing-1 {M1 has the chosen fingers and width} -body {
    set line [device lna_gm.sp XM1]
    list [value $line nf] [value $line w]
} -result [list [chosen m1_fingers] [format %g [expr {[chosen m1_fingers] * [chosen m1_finger_w_um]}]]]

test sizing-2 {the mirror slice has the chosen fingers of the same width} -body {
    set line [device lna_bias.sp XMref]
    list [value $line nf] [value $line w]
} -result [list [chosen ref_fingers] [format %g [expr {[chosen ref_fingers] * [chosen m1_finger_w_um]}]]]

# The coils take their inductance from the input stage's parameters, whose
# defaults are the single-ended design.
proc coil_default {instance} {
    set line [device lna_input.sp $instance]
    if {![regexp {\sl=\{(\w+)\}} $line -> parameter]} {
        error "$instance does not take l from a parameter: $line"
    }
    value [device lna_input.sp {\.subckt lna_input}] $parameter
}

test sizing-3 {Lg and Ls default to the chosen nominal inductances} -body {
    list [coil_default XLg] [coil_default XLs]
} -result [list [format %.3g [chosen lg_nh]] [format %.3g [chosen ls_nh]]]

# Series inductance for a shunt capacitance at the input
source [file join $root sizing shunt.tcl]

# At w = 1e9 rad/s, 8 pF across 50 ohm gives w C_p R = 0.4, so X = R / 2.
test sizing-4 {a shunt capacitance of known answer adds 25 nH} -body {
    format %.6g [shunt::added_inductance [expr {1e9 / (2 * acos(-1))}] 8e-12 50]
} -result 2.5e-08

test sizing-5 {the added reactance leaves the port admittance real at 2.44 GHz} -body {
    set w [expr {2 * acos(-1) * 2.44e9}]
    set x [expr {$w * [shunt::added_inductance 2.44e9 150e-15 50]}]
    set imaginary [expr {$w * 150e-15 - $x / (50.0 * 50.0 + $x * $x)}]
    list [format %.4f $x] [expr {abs($imaginary) < 1e-12}]
} -result {5.8272 1}

test sizing-6 {garbled, negative and too large inputs fail} -body {
    set results {}
    foreach c_p {abc nan "" -1e-15 1e-12} {
        lappend results [catch {shunt::added_inductance 2.44e9 $c_p 50}]
    }
    lappend results [catch {shunt::added_inductance 0 1e-13 50}] \
        [catch {shunt::added_inductance 2.44e9 1e-13 -50}]
} -result {1 1 1 1 1 1 1}

cleanupTests
