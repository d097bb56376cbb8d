# lna_core: bias, input device, cascodes and steering, from the kit's Magic device generators
# Run from a folder under build/, because writeall force writes each generated device there.

# Gate resistance of M1: 70 fingers of 5 um by 0.15 um at a 0.48 um pitch, each contacted at both
# ends with one 0.17 um licon on its poly head (1 contact per finger end, 140 in all). The heads of
# each end are joined by a poly bar (0.33 um) and an li bar (0.17 um), and strapped over 33.4 um in
# metal 1 (1.04 um wide) under metal 2 (1.04 um wide) with via1 all along; 12 metal 3 straps (0.5 um
# wide, every 2.6 um) tie the top and bottom straps together, and the gate port is on the bottom one.

# Sizes that may still move while the LNA is tuned: one edit each
set rq_l     60     ;# XRq, res_high_po w=0.69
set rb_l     60     ;# XRB, res_high_po w=0.69
set rvx_l    13.5   ;# XRvx, res_high_po w=2.85
set rdump_w  24     ;# XRdump, res_generic_po
set rdump_l  10
set n_vcas   50     ;# vcas decap, units of 30 um
set n_dump   22     ;# dump decap, units of 30 um
set n_gb     3      ;# gate decaps, units of 26 um
set n_gc     3
set n_ga     1
set cq_w     20     ;# XCq
set cref_w   30     ;# XCref
set cg_w     26     ;# gate decap unit
set cv_w     30     ;# vcas and dump decap unit
set cap_rows 5      ;# units in one column of a decap array

# The cascode units, 42 pieces of nf=2 (w=10) in one finger array: A 6 pieces (w=60), B 18 and C 18.
# The right half mirrors the left, so the centroids of A, B and C coincide.
set half "BCABCBCBCACBCBCBCBACB"

cellname create lna_core
load lna_core
snap internal
set clash 0
source [file join [file dirname [info script]] draw.tcl]

# The channel: one metal 2 track for each net, bottom to top, with its width
set tracks {vss 1.0 gate 0.5 ga 0.5 gb 0.5 gc 0.5 dump 2.0 ibias 0.5 xr 0.5 vcasq 0.5 vcas 1.0
            pb 0.5 vbias_f 0.5 vx 0.5 gain 0.5 gainb 0.5 en 0.5 enb 0.5 xc 0.5 pn 0.5 rb 0.5 vdd 2.0}
set y 14.2
foreach {net width} $tracks {
    set ::track($net) [expr {$y + $width / 2.0}]
    set y [expr {$y + $width + 0.5}]
}
set channel_top $y

# A pin on metal 2 at x y drops in metal 3 onto its net's track.
proc drop {net x y {from m2}} {
    set t $::track($net)
    lappend ::span($net) $x
    stack $x $y $from m3
    via via2 $x $t
    m3rect $net [expr {$x-0.25}] [expr {min($y,$t)-0.25}] [expr {$x+0.25}] [expr {max($y,$t)+0.25}]
}

# ---------------------------------------------------------------- transistors

# Plain wiring of a small device: gate pin above its top heads, sources (even stripes) on a metal 2
# strap that reaches out to the left, drains (odd stripes) on one that reaches out to the right.
# Each pin drops onto its track. swap puts the sources on the odd stripes.
proc mos_wire {d g s dn {swap 0}} {
    set x [dict get $d x]; set y [dict get $d y]; set nf [dict get $d nf]; set wf [dict get $d wf]
    set xl [expr {$x - [dict get $d hw]}]; set xr [expr {$x + [dict get $d hw]}]
    if {$nf > 1} { head_bar $d 1; head_bar $d -1 }
    # gate
    set yt [expr {$y + [dict get $d yh]}]
    rect m1 [expr {$x-0.25}] [expr {$yt-0.115}] [expr {$x+0.25}] [expr {$yt+0.6}]
    drop $g $x [expr {$yt + 0.35}] m1
    if {$nf == 1} {
        set ys [expr {$y}]
        set sx [stripe_x $d $swap]; set dx [stripe_x $d [expr {1 - $swap}]]
        set h [expr {min($wf / 2.0 - 0.05, 1.0)}]
        v1bar $sx [expr {$ys-max($h,0.13)}] [expr {$ys+max($h,0.13)}]
        v1bar $dx [expr {$ys-max($h,0.13)}] [expr {$ys+max($h,0.13)}]
        set hj [expr {max($h, 0.15) + 0.1}]
        rect m2 [expr {$xl-0.85}] [expr {$ys-$hj}] [expr {$sx+0.13}] [expr {$ys+$hj}]
        rect m2 [expr {$dx-0.13}] [expr {$ys-$hj}] [expr {$xr+0.85}] [expr {$ys+$hj}]
        set yb [expr {$y - [dict get $d yh]}]
        rect m1 [expr {$x-0.25}] [expr {$yb-0.115}] [expr {$x+0.25}] [expr {$yb+0.115}]
        drop $s [expr {$xl-0.6}] $ys
        drop $dn [expr {$xr+0.6}] $ys
        return
    }
    set sa [expr {$y - $wf / 2.0 + 0.2}]; set sb [expr {$y - 0.15}]
    set da [expr {$y + 0.15}]; set db [expr {$y + $wf / 2.0 - 0.2}]
    rect m2 [expr {$xl-0.85}] $sa $xr $sb
    rect m2 $xl $da [expr {$xr+0.85}] $db
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [stripe_x $d $j]
        if {($j + $swap) % 2 == 0} {
            v1bar $xj [expr {$sa+0.1}] [expr {$sb-0.1}]
        } else {
            v1bar $xj [expr {$da+0.1}] [expr {$db-0.1}]
        }
    }
    drop $s [expr {$xl-0.6}] [expr {($sa+$sb)/2}]
    drop $dn [expr {$xr+0.6}] [expr {($da+$db)/2}]
}


# ================================================================ M1's row, centred at 0 0
# DL | Mref | M1 | DR, 5 um fingers at L 0.15, 0.67 um apart (three gate pitches from gate to gate)
set m1 [mos XM1 nfet_01v8 350 0.15 70 0 0]
set hw1 [dict get $m1 hw]
set mref [mos XMref nfet_01v8 10 0.15 2 [expr {-$hw1 - 0.67 - 0.625}] 0]
set dl [mos XDM1L nfet_01v8 10 0.15 2 [expr {-$hw1 - 0.67 - 1.25 - 0.67 - 0.625}] 0]
set dr [mos XDM1R nfet_01v8 10 0.15 2 [expr {$hw1 + 0.67 + 0.625}] 0]

# Rings: M1's row between YB and YM, the cascode row between YM and YT, sharing the middle side
set XL -27.0; set XR 27.0; set YB -4.3; set YM 4.3; set YT 13.3
ring p $XL $YB $XR $YM
ring p $XL $YM $XR $YT

# M1's gate: both ends joined in poly, li and metal 1, then strapped in metal 2
foreach side {1 -1} {
    head_bar $m1 $side
    set y0 [expr {$side * 2.66}]; set y1 [expr {$side * 3.70}]
    set xa [expr {[gate_x $m1 0] - 0.145}]; set xb [expr {[gate_x $m1 69] + 0.145}]
    rect m1 $xa $y0 $xb $y1
    rect m2 $xa $y0 $xb $y1
    rect via1 [expr {$xa+0.1}] [expr {$side*2.8}] [expr {$xb-0.1}] [expr {$side*3.56}]
}
# sources (even stripes) on a metal 2 strap below the middle, drains (node x) above it
rect m2 [expr {-$hw1}] -2.3 $hw1 -0.6
rect m2 [expr {-$hw1}] 0.6 $hw1 2.3
for {set j 0} {$j <= 70} {incr j} {
    set xj [stripe_x $m1 $j]
    if {$j % 2 == 0} { v1bar $xj -2.2 -0.7 } \
    else             { v1bar $xj 0.7 2.2 }
}
# metal 3: source bars down to the source bus, node x bars up to the cascodes, gate bars between
set yc 7.6
for {set k 0} {$k <= 12} {incr k} {
    set c [expr {-15.6 + 2.6 * $k}]
    m3rect source [expr {$c-0.7}] -7.5 [expr {$c+0.7}] -0.65
    rect via2 [expr {$c-0.6}] -2.2 [expr {$c+0.6}] -0.7
    m3rect x [expr {$c-0.7}] 0.65 [expr {$c+0.7}] [expr {$yc-1.3}]
    rect via2 [expr {$c-0.6}] 0.7 [expr {$c+0.6}] 2.2
    rect via2 [expr {$c-0.6}] [expr {$yc-2.2}] [expr {$c+0.6}] [expr {$yc-1.4}]
    if {$k < 12} {
        set cg [expr {$c + 1.3}]
        m3rect gate [expr {$cg-0.25}] -3.65 [expr {$cg+0.25}] 3.65
        rect via2 [expr {$cg-0.14}] -3.55 [expr {$cg+0.14}] -2.81
        rect via2 [expr {$cg-0.14}] 2.81 [expr {$cg+0.14}] 3.55
    }
}
m3rect source -16.3 -7.5 16.3 -5.5
label_at source m3 0 -6.5
# the bottom gate strap runs out to the left, to the gate port and XRB
rect m2 [expr {$XL-1.6}] -3.70 [expr {-$hw1+1.0}] -2.66
label_at gate m2 [expr {$XL-1.0}] -3.18
drop gate [expr {$XL-1.2}] -3.18

# Mref: gate (ibias) above its top heads, drain (xr) strap in the upper half, sources on vss
head_bar $mref 1; head_bar $mref -1
set xm [dict get $mref x]
rect m1 [expr {$xm+0.25}] 2.66 [expr {$xm+0.75}] 3.45
rect m1 [expr {[gate_x $mref 0]-0.145}] 2.66 [expr {$xm+0.75}] 2.89
drop ibias [expr {$xm+0.5}] 3.2 m1
rect m2 [expr {$xm-0.625}] 0.15 [expr {$xm+0.625}] 2.3
v1bar $xm 0.25 2.2
drop xr [expr {$xm-0.36}] 1.2
# vss strap under Mref's sources and all of DL, out to the ring's left side
rect m2 [expr {$XL-0.13}] -2.3 [expr {$xm+0.625}] -0.15
v1bar $XL -2.2 -0.25
foreach j {0 2} { set xj [stripe_x $mref $j]; v1bar $xj -2.2 -0.25 }
# dummies
dummy $dl $XL -2.3 -0.15
dummy $dr $XR -2.3 -0.15

# ================================================================ cascode row, centred at 0 yc
set cas [mos XMcas nfet_01v8 420 0.25 84 0 $yc]
set hwc [dict get $cas hw]
set cdl [mos XDcasL nfet_01v8 10 0.25 2 [expr {-$hwc - 0.79 - 0.685}] $yc]
set cdr [mos XDcasR nfet_01v8 10 0.25 2 [expr {$hwc + 0.79 + 0.685}] $yc]
dummy $cdl $XL [expr {$yc-2.3}] [expr {$yc-0.85}]
dummy $cdr $XR [expr {$yc-2.3}] [expr {$yc-0.85}]

set pattern $half
for {set i [expr {[string length $half] - 1}]} {$i >= 0} {incr i -1} { append pattern [string index $half $i] }
foreach {grp want} {A 6 B 18 C 18} {
    set n [llength [lsearch -all [split $pattern ""] $grp]]
    if {$n != $want} { puts stderr "pattern holds $n pieces of $grp, not $want"; set clash 1 }
}
# straps: sources (node x) low, tank in the middle, dump high
set sx0 [expr {$yc-2.3}]; set sx1 [expr {$yc-1.3}]
set st0 [expr {$yc-0.45}]; set st1 [expr {$yc+0.45}]
set sd0 [expr {$yc+1.3}]; set sd1 [expr {$yc+2.3}]
rect m2 [expr {-$hwc}] $sx0 $hwc $sx1
rect m2 [expr {-$hwc}] $st0 [expr {$XR+3.0}] $st1
rect m2 [expr {-$hwc}] $sd0 [expr {$XR+1.5}] $sd1
# gate lines of A, B and C inside the ring, out to the left
set gline(A) [expr {$yc+3.3}]; set gline(B) [expr {$yc+4.0}]; set gline(C) [expr {$yc+4.7}]
set gnet(A) ga; set gnet(B) gb; set gnet(C) gc
set gx(A) [expr {$XL-2.2}]; set gx(B) [expr {$XL-3.2}]; set gx(C) [expr {$XL-4.2}]
foreach grp {A B C} {
    rect m2 [expr {$gx($grp)-0.25}] [expr {$gline($grp)-0.25}] [expr {$hwc}] [expr {$gline($grp)+0.25}]
    drop $gnet($grp) $gx($grp) $gline($grp)
}
set yt [expr {$yc + [dict get $cas yh]}]
for {set k 0} {$k < 42} {incr k} {
    set grp [string index $pattern $k]
    set xs [stripe_x $cas [expr {2*$k}]]
    set xd [stripe_x $cas [expr {2*$k+1}]]
    # the source stripes (shared with the neighbours) and the drain
    v1bar $xs [expr {$sx0+0.1}] [expr {$sx1-0.1}]
    if {$grp eq "C"} {
        v1bar $xd [expr {$sd0+0.1}] [expr {$sd1-0.1}]
    } else {
        v1bar $xd [expr {$st0+0.1}] [expr {$st1-0.1}]
    }
    # both top heads of the piece on a metal 1 bar, and a stub up to its gate line
    foreach yy [list $yt [expr {2*$yc - $yt}]] {
        rect m1 [expr {[gate_x $cas [expr {2*$k}]]-0.145}] [expr {$yy-0.115}] [expr {[gate_x $cas [expr {2*$k+1}]]+0.145}] [expr {$yy+0.115}]
    }
    rect m1 [expr {$xd-0.13}] [expr {$yt-0.115}] [expr {$xd+0.13}] [expr {$gline($grp)+0.215}]
    rect via1 [expr {$xd-0.13}] [expr {$gline($grp)-0.13}] [expr {$xd+0.13}] [expr {$gline($grp)+0.13}]
}
set xs [stripe_x $cas 84]
v1bar $xs [expr {$sx0+0.1}] [expr {$sx1-0.1}]
# tank leaves on the right for the load; dump rises to its track
label_at tank m2 [expr {$XR+2.5}] $yc
foreach dx {0.6 1.1} { drop dump [expr {$XR+$dx}] [expr {($sd0+$sd1)/2}] }
# the rings reach vss
drop vss [expr {$XL+1.0}] $YT m1
drop vss [expr {$XR-1.0}] $YT m1

# ================================================================ bias and steering devices
# One row at y = yd, right of the core, each group in its own ring.
set yd 7.5
set cursor [expr {$XR + 6.0}]
proc next {hw} {
    set x [expr {$::cursor + $hw}]
    set ::cursor [expr {$x + $hw + 2.6}]
    return $x
}
proc dev {name model w l nf g s d {swap 0}} {
    set p [pitch $l $nf]
    set x [next [expr {($nf * $p + 0.29) / 2.0}]]
    mos_wire [mos $name $model $w $l $nf $x $::yd] $g $s $d $swap
}
# One ring of devices side by side, its taps tied to one net; returns the ring's right side.
proc group {kind tie devices} {
    set x0 $::cursor
    set ::cursor [expr {$::cursor + 2.0}]
    foreach line [split [string trim $devices] \n] { dev {*}$line }
    set x1 [expr {$::cursor - 0.6}]
    ring $kind $x0 [expr {$::yd-5.5}] $x1 [expr {$::yd+5.5}]
    drop $tie [expr {$x0+0.3}] [expr {$::yd+5.5}] m1
    set ::cursor [expr {$x1 + 4.0}]
    return $x1
}

# nfets on vss
group p vss {
    XMcr   nfet_01v8     7    0.25 1 vcasq   xc    ibias
    XMsr   nfet_01v8     20   0.15 4 en      xr    xc
    XMn1   nfet_01v8     10   0.15 2 ibias   vss   pn
    XMsn   nfet_01v8     10   0.15 2 en      pn    pb
    XMrs   nfet_01v8_lvt 10   0.15 2 en      ibias rb
    XMvc   nfet_01v8     21   0.25 3 vcas    vx    vcas
    XMfb   nfet_01v8     4    0.5  1 vbias_f vss   vbias_f
    XMNI   nfet_01v8     1    0.15 1 gain    vss   gainb
    XMNB   nfet_01v8     1    0.5  1 gainb   vss   gb
    XMNC   nfet_01v8     1    1.5  1 gain    vss   gc
    XMNpin nfet_01v8     0.42 8    1 en      vss   gain
    XMei_n nfet_01v8     0.5  0.15 1 en      vss   enb
    XMen   nfet_01v8     0.42 8    1 vdd     vss   en
    XMvd   nfet_01v8     2    0.15 1 enb     vss   vcas
    XMfd   nfet_01v8     0.42 0.15 1 enb     vss   vbias_f
}

# pfets with their n-well on vcas
group n vcas {
    XMPA pfet_01v8 26.72 0.15 4  vss   vcas ga
    XMPI pfet_01v8 2     0.15 1  gain  vcas gainb
    XMPB pfet_01v8 80    0.15 16 gainb vcas gb
    XMPC pfet_01v8 80    0.15 16 gain  vcas gc
}

# pfets with their n-well on vdd
set x1 [group n vdd {
    XMp0   pfet_01v8 80   0.5  16 pb vdd pb
    XMp1   pfet_01v8 240  0.5  48 pb vdd vcas
    XMp2   pfet_01v8 80   0.5  16 pb vdd vbias_f
    XMpu   pfet_01v8 0.42 0.15 1  en vdd pb
    XMei_p pfet_01v8 1    0.15 1  en vdd enb
}]
set devices_end [expr {$x1 + 2.0}]

# M1's gate pull-down stands left of the core, under the span that the gate track already has,
# because a longer gate track adds about 20 fF to the gate. Its place keeps its drops clear of
# those that come down from the resistors above the channel.
set cursor [expr {$XL - 14.615}]
group p vss {
    XMgd nfet_01v8 0.42 0.15 1 enb vss gate
}

# ================================================================ resistors, above the channel on the left
set ybase [expr {$channel_top + 1.5}]
# a resistor standing upright: bottom pin on net lo, top pin on net hi (its contacts are 2.1 um tall)
proc upright {name gen x lo hi args} {
    lassign [put $name $gen $x $::ybase {*}$args guard 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set yb [expr {$y1 + 1.25}]; set yt [expr {$y2 - 1.25}]
    drop $lo $xc $yb m1
    stack $xc $yt m1 m2
    rect m2 $xc [expr {$yt-0.25}] [expr {$x2+1.0}] [expr {$yt+0.25}]
    drop $hi [expr {$x2+0.75}] $yt
    return $x2
}
set x [expr {$XL - 18.0}]
set x [expr {[upright XRB sky130_fd_pr__res_high_po_0p69 $x gate rb l $rb_l] + 2.5}]
set x [expr {[upright XRq sky130_fd_pr__res_high_po_0p69 $x vcas vcasq l $rq_l] + 2.5}]
set x [expr {[upright XRvx sky130_fd_pr__res_high_po_2p85 $x vss vx l $rvx_l] + 2.5}]
# XRdump: vdd on its bottom contact, dump on its top one, four drops each
lassign [put XRdump sky130_fd_pr__res_generic_po $x $ybase w $rdump_w l $rdump_l guard 0] x1 y1 x2 y2
set yb [expr {$y1 + 1.1}]; set yt [expr {$y2 - 1.1}]
# (the dump drops keep clear of xr and ibias, which rise from the core to tracks above dump's)
foreach dx {1.0 7.0 13.0 19.0} { drop vdd [expr {$x1 + $dx}] $yb m1 }
foreach dx {2.5 8.5 20.0 22.5} { drop dump [expr {$x1 + $dx}] $yt m1 }
set cap_left [expr {$x2 + 3.0}]

# ================================================================ MIM capacitors
# Each value is built of separate units from the generator, all drawn the same way. The decaps of
# vcas and dump stand above the channel in columns whose top plates share a metal 4 strip; the
# smaller ones lie in a row below the channel, right of the devices. Every top plate drops in metal 4
# and 3 onto its net's track, and the bottom plates of each group sit on one metal 3 plane on vss.

# whether metal 3 of net at xd, from ya to yb, keeps clear of other nets' metal 3
proc free {net xd ya yb} {
    foreach r $::m3 {
        lassign $r nb bx1 by1 bx2 by2
        if {$nb eq $net} continue
        if {$xd-0.3 < $bx2 + 0.3 && $bx1 < $xd + 0.3 + 0.3 && min($ya,$yb) < $by2 + 0.3 && $by1 < max($ya,$yb) + 0.3} { return 0 }
    }
    return 1
}
# a top plate's metal 4 stub, from y0 over the plate to a via3 at yv, and its drop onto the track;
# the drop moves right in 1 um steps until it is clear
proc plate_drop {net xs y0 yv} {
    set xd $xs
    while {![free $net $xd $yv $::track($net)]} { set xd [expr {$xd + 1.0}] }
    rect m4 [expr {$xd-1.0}] $y0 [expr {$xd+1.0}] [expr {$yv + ($yv > $y0 ? 0.3 : -0.3)}]
    via via3 $xd $yv
    drop $net $xd $yv m3
}

# below the channel: single units in a row, tops level at ytop
set ytop 12.0
set x [expr {$devices_end + 3.0}]
set row_left $x
proc caprow {name w n net} {
    set pitch [expr {$w + 3.06}]
    lassign [put $name sky130_fd_pr__cap_mim_m3_1 $::x [expr {$::ytop - $w - 0.4}] w $w l $w nx $n ny 1 bconnect 0] x1 y1 x2 y2
    for {set c 0} {$c < $n} {incr c} {
        plate_drop $net [expr {$x1 + $w / 2.0 + 0.93 + $c * $pitch - 0.73}] [expr {$y2 - 2.0}] [expr {$y2 + 2.2}]
    }
    set ::x [expr {$x2 + 1.2}]
}
caprow XCga  $cg_w  $n_ga ga
caprow XCgb  $cg_w  $n_gb gb
caprow XCgc  $cg_w  $n_gc gc
caprow XCq   $cq_w  1     vcasq
caprow XCref $cref_w 1    ibias
set row_right [expr {$x - 1.2}]
rect m3 $row_left [expr {$ytop - max($cg_w, $cq_w, $cref_w) - 0.4}] $row_right $ytop
foreach xv [list [expr {$row_left + 0.5}] [expr {$row_right - 0.5}]] {
    m3rect vss [expr {$xv-0.25}] [expr {$ytop-1.0}] [expr {$xv+0.25}] [expr {$track(vss)+0.25}]
    via via2 $xv $track(vss)
    lappend span(vss) $xv
}

# above the channel: columns of cap_rows units, bottoms level at ycap
set ycap [expr {$channel_top + 3.0}]
set x $cap_left
proc caps {name w n net rows} {
    set pitch [expr {$w + 3.06}]
    set placed 0
    while {$placed < $n} {
        set ny [expr {min($rows, $n - $placed)}]
        set nx [expr {$ny == $rows ? ($n - $placed) / $rows : 1}]
        lassign [put $name$placed sky130_fd_pr__cap_mim_m3_1 $::x $::ycap w $w l $w nx $nx ny $ny bconnect 0] x1 y1 x2 y2
        for {set c 0} {$c < $nx} {incr c} {
            plate_drop $net [expr {$x1 + $w / 2.0 + 0.93 + $c * $pitch - 0.73}] [expr {$y1 + 2.0}] [expr {$y1 - 2.2}]
        }
        set ::x [expr {$x2 + 1.2}]
        incr placed [expr {$nx * $ny}]
    }
}
caps XCv    $cv_w $n_vcas vcas $cap_rows
caps XCdump $cv_w $n_dump dump $cap_rows
set cap_right [expr {$x - 1.2}]
set plane_top [expr {$ycap + 0.6 + $cap_rows * ($cv_w + 1.6) - 1.2}]
rect m3 $cap_left [expr {$ycap+0.6}] $cap_right $plane_top
label_at vss m3 [expr {$cap_left + 2.0}] [expr {$ycap + 2.0}]
foreach xv [list [expr {$cap_left + 0.5}] [expr {$cap_right - 0.5}]] {
    m3rect vss [expr {$xv-0.25}] [expr {$track(vss)-0.25}] [expr {$xv+0.25}] [expr {$ycap+1.0}]
    via via2 $xv $track(vss)
    lappend span(vss) $xv
}

# ================================================================ channel tracks and port labels
foreach {net width} $tracks {
    set xa [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    set xb [expr {[tcl::mathfunc::max {*}$span($net)] + 0.5}]
    rect m2 $xa [expr {$track($net) - $width / 2.0}] $xb [expr {$track($net) + $width / 2.0}]
}
foreach net {ibias vbias_f gain en vdd} {
    label_at $net m2 [tcl::mathfunc::min {*}$span($net)] $track($net)
}

check_m3
select top cell
puts "lna_core box (um): [lmap v [box values] { expr {$v * 0.005} }]"
writeall force
gds write lna_core
if {$clash} { puts stderr "lna_core: metal 3 clashes, see above"; exit 1 }
quit -noprompt
