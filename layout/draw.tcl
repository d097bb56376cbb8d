# Drawing helpers shared by the layout scripts (um). Sourced after the top cell is loaded.

proc g {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# a square pad of a contact between two metals, at x y
proc via {cut x y} {
    switch $cut {
        via1 { set c 0.13; set lo m1; set hi m2; set p 0.25 }
        via2 { set c 0.14; set lo m2; set hi m3; set p 0.25 }
        via3 { set c 0.16; set lo m3; set hi m4; set p 0.3 }
    }
    rect $lo [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
    rect $hi [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
    rect $cut [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
proc stack {x y from to} {
    set order {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} { via [lindex $cuts $i] $x $y }
}
# a via1 strip on a vertical metal 1 finger (0.23 um wide), which it widens to the via's 0.26 um
proc v1bar {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {min($y1,$y2)-0.06}] [expr {$x+0.13}] [expr {max($y1,$y2)+0.06}]
    rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}
proc label_at {text layer x y} {
    box values [g [expr {$x-0.1}]] [g [expr {$y-0.1}]] [g [expr {$x+0.1}]] [g [expr {$y+0.1}]]
    label $text c $layer
}

# Every metal 3 shape that a net owns is kept, and shapes of two nets may not come within 0.3 um.
set ::m3 {}
proc m3rect {net x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    lappend ::m3 [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
proc check_m3 {} {
    set n [llength $::m3]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::m3 $i] na ax1 ay1 ax2 ay2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $::m3 $j] nb bx1 by1 bx2 by2
            if {$na eq $nb} continue
            if {$ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
                puts stderr "metal 3 of $na ($ax1 $ay1 $ax2 $ay2) meets $nb ($bx1 $by1 $bx2 $by2)"
                set ::clash 1
            }
        }
    }
}

# The generator's finger pitch: gate length (at least 0.185 um between fingers) and two half contacts.
proc pitch {l nf} {
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $l < 0.185} { set he 0.0925 }
    set he [expr {ceil($he / 0.005 - 1e-6) * 0.005}]
    return [expr {2 * ($he + 0.145)}]
}

# Place one transistor centred at x y, with poly contacts on both ends of every finger.
# Returns its geometry: centre, pitch, half width of the diffusion, and the poly heads' offset.
proc mos {name model w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc 1 botc 1 min_allc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x / 0.005) - ($x1 + $x2) / 2}]
    set dy [expr {round($y / 0.005) - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    set p [pitch $l $nf]
    set wf [expr {double($w) / $nf}]
    set half [expr {ceil($wf / 2.0 / 0.005 - 1e-6) * 0.005}]
    set gpc [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set cw [expr {max($l - 0.16, 0.17)}]
    return [dict create x $x y $y p $p nf $nf wf $wf l $l hw [expr {($nf * $p + 0.29) / 2.0}] \
                yh [expr {$half + $gpc}] cw $cw]
}
proc stripe_x {d j} { return [expr {[dict get $d x] + ($j - [dict get $d nf] / 2.0) * [dict get $d p]}] }
proc gate_x {d i} { return [expr {[dict get $d x] + ($i - ([dict get $d nf] - 1) / 2.0) * [dict get $d p]}] }

# Join the poly heads of one end (side +1 top, -1 bottom) of fingers i0..i1 in poly, li and metal 1.
proc head_bar {d side {i0 0} {i1 -1}} {
    if {$i1 < 0} { set i1 [expr {[dict get $d nf] - 1}] }
    set yc [expr {[dict get $d y] + $side * [dict get $d yh]}]
    set cw [dict get $d cw]
    set xa [gate_x $d $i0]; set xb [gate_x $d $i1]
    set hp [expr {$cw / 2 + 0.08}]; set hm [expr {$cw / 2 + 0.06}]
    rect poly [expr {$xa-$hp}] [expr {$yc-0.165}] [expr {$xb+$hp}] [expr {$yc+0.165}]
    rect li   [expr {$xa-$hp}] [expr {$yc-0.085}] [expr {$xb+$hp}] [expr {$yc+0.085}]
    rect m1   [expr {$xa-$hm}] [expr {$yc-0.115}] [expr {$xb+$hm}] [expr {$yc+0.115}]
}

# A tap ring on the centre line x1 y1 x2 y2 (kit's guard ring drawing), with metal 1 over it.
proc ring {kind x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach {a b c e} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a-0.115}] [expr {$b-0.115}] [expr {$c+0.115}] [expr {$e+0.115}]
        rect mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$e+0.085}]
    }
    foreach {a b c e} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a-0.115}] [expr {$b-0.115}] [expr {$c+0.115}] [expr {$e+0.115}]
        rect mcon [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$e-0.3}]
    }
}

# A dummy transistor with every stripe and both gate ends on the ring at xring, its stripes
# strapped in metal 2 between ys0 and ys1.
proc dummy {d xring ys0 ys1} {
    head_bar $d 1; head_bar $d -1
    set x [dict get $d x]; set hw [dict get $d hw]; set y [dict get $d y]; set yh [dict get $d yh]
    for {set j 0} {$j <= [dict get $d nf]} {incr j} {
        set xj [stripe_x $d $j]
        v1bar $xj [expr {$ys0+0.1}] [expr {$ys1-0.1}]
    }
    rect m2 [expr {min($xring-0.13, $x-$hw)}] $ys0 [expr {max($xring+0.13, $x+$hw)}] $ys1
    v1bar $xring [expr {$ys0+0.1}] [expr {$ys1-0.1}]
    foreach side {1 -1} {
        set yc [expr {$y + $side * $yh}]
        rect m1 [expr {min($xring, $x)}] [expr {$yc-0.115}] [expr {max($xring, $x)}] [expr {$yc+0.115}]
    }
}

# Place a generated device with the lower left of its box at x y; returns its box.
proc put {name gen x y args} {
    box values [g $x] [g $y] [g $x] [g $y]
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x / 0.005) - $x1}]; set dy [expr {round($y / 0.005) - $y1}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b { expr {$v * 0.005} }]
}
