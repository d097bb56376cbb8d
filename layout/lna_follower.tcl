# lna_follower and lna_diff_follower: source follower, mirror sink, sink gate filter and C_out
# Run from a folder under build/, because writeall force writes each generated device there.

snap internal
set clash 0
source [file join [file dirname [info script]] draw.tcl]

# cell, sink width and length (um)
set cells {
    lna_follower      100 0.5
    lna_diff_follower 70  0.5
}

# C_out is nine 30 um units in three rows of three, its bottom plates on one metal 3 plane (the
# follower source, fs) that reaches up under the device row, its top plates joined in metal 4 down
# to the out bus. The filter capacitor and resistor stand in a fourth column on the right.
set unit_w     30
set unit_dx    33.06   ;# the generator's pitch for 30 um units
set unit_dy    31.6
set unit_m3    15.93   ;# half width of a unit's metal 3
set top_x0    -15.535  ;# a unit's top plate metal 4, from its centre
set top_x1     14.075
set top_y      14.805
set rs_l       20

proc follower {cell sink_w sink_l} {
    global unit_w unit_dx unit_dy unit_m3 top_x0 top_x1 top_y rs_l
    cellname create $cell
    load $cell
    set ::m3 {}

    # ------------------------------------------------ device row, centred on y = 0
    # DL | XMf | DR in one ring, DLs | XMs | DRs in the next, sharing the side at XM
    set f [mos XMf nfet_01v8 300 0.15 60 0 0]
    set hwf [dict get $f hw]
    set dl [mos XDfL nfet_01v8 10 0.15 2 [expr {-$hwf - 0.67 - 0.625}] 0]
    set dr [mos XDfR nfet_01v8 10 0.15 2 [expr {$hwf + 0.67 + 0.625}] 0]
    set XL -18.0; set XM 18.0; set YB -4.3; set YT 4.3

    set nf [expr {$sink_w / 5}]
    set hws [expr {($nf * [pitch $sink_l $nf] + 0.29) / 2.0}]
    set hwd [expr {(2 * [pitch $sink_l 2] + 0.29) / 2.0}]
    set xs [expr {$XM + 1.535 + 2 * $hwd + 0.79 + $hws}]
    set s [mos XMs nfet_01v8 $sink_w $sink_l $nf $xs 0]
    set dsl [mos XDsL nfet_01v8 10 $sink_l 2 [expr {$xs - $hws - 0.79 - $hwd}] 0]
    set dsr [mos XDsR nfet_01v8 10 $sink_l 2 [expr {$xs + $hws + 0.79 + $hwd}] 0]
    set XR [expr {$xs + $hws + 0.79 + 2 * $hwd + 1.535}]

    ring p $XL $YB $XM $YT
    ring p $XM $YB $XR $YT
    dummy $dl $XL -2.3 -0.15
    dummy $dr $XM -2.3 -0.15
    dummy $dsl $XM -2.3 -0.15
    dummy $dsr $XR -2.3 -0.15

    # C_out array and the fs plane under it, from the ring down
    set ax [expr {$XL - 1.0}]
    set ay [expr {-6.0 - 2 * $unit_dy - 30.4}]
    put XCo sky130_fd_pr__cap_mim_m3_1 $ax $ay w $unit_w l $unit_w nx 3 ny 3 bconnect 0 tconnect 0
    set ax1 [expr {$ax + 2 * $unit_dx + 2 * $unit_m3}]
    m3rect fs $ax $ay $ax1 -6.0
    # a sink wider than the array still finds the plane
    set edge [expr {max($ax1, $XR)}]
    m3rect fs $ax -7.0 $edge -6.0

    # ------------------------------------------------ follower: gate on tank, drain on vdd, source on fs
    # The gate is fed at the top heads only. A strap at both ends, joined in metal 3 as in M1, adds
    # about 25 fF to the tank, while the one-ended feed's 9 ohm of poly loads the tank with about
    # 20 kohm in parallel. The bottom heads still get their bar, which keeps their contacts legal.
    head_bar $f 1
    head_bar $f -1
    set xa [expr {[gate_x $f 0] - 0.145}]; set xb [expr {[gate_x $f 59] + 0.145}]
    rect m1 $xa 2.66 $xb 3.70
    rect m2 $xa 2.66 $xb 3.70
    rect via1 [expr {$xa+0.1}] 2.8 [expr {$xb-0.1}] 3.56
    # sources (even stripes, both ends among them) low, drains high
    rect m2 [expr {-$hwf}] -2.3 $hwf -0.6
    rect m2 [expr {-$hwf}] 0.6 $hwf 2.3
    for {set j 0} {$j <= 60} {incr j} {
        set xj [stripe_x $f $j]
        if {$j % 2 == 0} { v1bar $xj -2.2 -0.7 } else { v1bar $xj 0.7 2.2 }
    }
    # metal 3: source bars down into the plane, drain bars up to the vdd bus
    for {set k 0} {$k <= 10} {incr k} {
        set c [expr {-13.0 + 2.6 * $k}]
        m3rect fs [expr {$c-0.7}] -6.1 [expr {$c+0.7}] -0.65
        rect via2 [expr {$c-0.6}] -2.2 [expr {$c+0.6}] -0.7
        m3rect vdd [expr {$c-0.7}] 0.65 [expr {$c+0.7}] 5.1
        rect via2 [expr {$c-0.6}] 0.7 [expr {$c+0.6}] 2.2
    }
    m3rect vdd $XL 5.0 [expr {$XM - 0.5}] 7.0
    label_at vdd m3 [expr {$XL + 1.0}] 6.0
    # the top gate strap leaves on the left for the tank port
    rect m2 [expr {$XL - 3.2}] 2.66 [expr {$xa + 0.5}] 3.70
    rect m2 [expr {$XL - 3.2}] 2.2 [expr {$XL - 1.2}] 4.2
    label_at tank m2 [expr {$XL - 2.2}] 3.2

    # ------------------------------------------------ sink: gate on sink_gate, drain on fs, source on vss
    head_bar $s 1; head_bar $s -1
    set hm [expr {[dict get $s cw] / 2 + 0.06}]
    set xa [expr {[gate_x $s 0] - $hm}]; set xb [expr {[gate_x $s [expr {$nf - 1}]] + $hm}]
    rect m1 $xa 2.66 $xb 3.70
    rect via1 [expr {$xa+0.1}] 2.8 [expr {$xb-0.1}] 3.56
    rect m2 $xa 2.66 $xb 3.70
    rect m2 [expr {$xs - $hws}] -2.3 [expr {$xs + $hws}] -0.6
    rect m2 [expr {$xs - $hws}] 0.6 [expr {$xs + $hws}] 2.3
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [stripe_x $s $j]
        if {$j % 2 == 0} { v1bar $xj 0.7 2.2 } else { v1bar $xj -2.2 -0.7 }
    }
    set ncol [expr {int((2 * $hws - 1.4) / 2.6) + 1}]
    for {set k 0} {$k < $ncol} {incr k} {
        set c [expr {$xs + 2.6 * ($k - ($ncol - 1) / 2.0)}]
        m3rect fs [expr {$c-1.0}] -6.1 [expr {$c+1.0}] -0.65
        rect via2 [expr {$c-0.9}] -2.2 [expr {$c+0.9}] -0.7
        m3rect vss [expr {$c-1.0}] 0.65 [expr {$c+1.0}] 5.1
        rect via2 [expr {$c-0.9}] 0.7 [expr {$c+0.9}] 2.2
        # the rings reach vss under each bar
        stack $c $YT m1 m3
    }

    # ------------------------------------------------ fourth column: XCs above XRs
    set cx [expr {$edge + 3.0}]
    set cy [expr {$ay + 2 * $unit_dy}]
    lassign [put XCs sky130_fd_pr__cap_mim_m3_1 $cx $cy w $unit_w l $unit_w nx 1 ny 1] x1 y1 x2 y2
    set ucy [expr {($y1 + $y2) / 2}]
    # vss: bus over the sink, down the right of the column onto the bottom plate
    m3rect vss [expr {$XM + 0.5}] 5.0 $x2 7.0
    m3rect vss [expr {$x2 - 6.0}] [expr {$y2 - 0.1}] $x2 5.1
    label_at vss m3 [expr {$XR - 1.0}] 6.0
    # sink_gate: the sink's gate strap runs right, and metal 4 drops onto the top plate
    set xg [expr {$x1 + 4.0}]
    rect m2 $xb 2.66 [expr {$xg + 0.25}] 3.70
    stack $xg 3.18 m2 m4
    rect m4 [expr {$xg - 1.5}] [expr {$ucy + $top_y - 0.5}] [expr {$xg + 1.5}] 3.48
    lappend ::m3 [list sink_gate [expr {$xg-0.25}] 2.93 [expr {$xg+0.25}] 3.43]

    # XRs upright below XCs: top contact on sink_gate, bottom contact is the vbias_f port
    lassign [put XRs sky130_fd_pr__res_high_po_0p69 [expr {$x1 + 10.0}] [expr {$y1 - 28.16}] l $rs_l guard 0] r1 q1 r2 q2
    set rx [expr {($r1 + $r2) / 2}]
    set rt [expr {$q2 - 1.25}]; set rb [expr {$q1 + 1.25}]
    stack $rx $rt m1 m4
    rect m4 [expr {$rx - 1.0}] [expr {$rt - 0.3}] [expr {$rx + 1.0}] [expr {$ucy - $top_y + 0.5}]
    lappend ::m3 [list sink_gate [expr {$rx-0.25}] [expr {$rt-0.25}] [expr {$rx+0.25}] [expr {$rt+0.25}]]
    stack $rx $rb m1 m2
    rect m2 [expr {$rx - 0.5}] [expr {$rb - 1.0}] [expr {$rx + 0.5}] [expr {$rb + 0.25}]
    label_at vbias_f m2 $rx [expr {$rb - 0.5}]

    # ------------------------------------------------ out: the top plates, joined down each column to the bus
    set ybus [expr {$ay - 1.0}]
    for {set i 0} {$i < 3} {incr i} {
        set ux [expr {$ax + $unit_m3 + $i * $unit_dx}]
        for {set j 0} {$j < 3} {incr j} {
            set uy [expr {$ay + 15.2 + $j * $unit_dy}]
            set below [expr {$j == 0 ? $ybus : $uy - $unit_dy + $top_y - 0.1}]
            rect m4 [expr {$ux + $top_x0}] $below [expr {$ux + $top_x1}] [expr {$uy - $top_y + 0.1}]
        }
    }
    rect m4 $ax [expr {$ybus - 3.0}] $ax1 $ybus
    label_at out m4 [expr {($ax + $ax1) / 2}] [expr {$ybus - 1.5}]

    check_m3
    select top cell
    puts "$cell box (um): [lmap v [box values] { expr {$v * 0.005} }]"
}

# Each cell's GDS is written before the next cell is drawn, because a second gds write in the
# same session leaves out the resistor's implant (86/20) where the two cells share the device.
foreach {cell sink_w sink_l} $cells {
    follower $cell $sink_w $sink_l
    gds write $cell
}
writeall force
if {$clash} { puts stderr "lna_follower.tcl: metal 3 clashes, see above"; exit 1 }
quit -noprompt
