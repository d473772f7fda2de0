# ------------------------------------------------------------------------------
# cml_buffer.tcl  Magic layout of the CML output buffer
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ sizes
# The schematic's sizes, w in um for the whole device. M1 and M2 have
# 2 um fingers, drawn as two-finger units (source, drain, source) on one
# shared diffusion, so that each drain serves two fingers; six fingers of
# 2 um need half the gate and drain connections of twelve of 1 um. C1 and
# C2 are sized with the drawn gate wiring (see the schematic). M3 is one
# device of 40 fingers. M4 is drawn as m units of the core's mirror diode
# (four fingers of 2 um), so that the tail copies the diode's geometry as
# well as its size. The resistors are straight
# bars, since a bend would add 2 w to the length that LVS reads.

set size {
    M1  {w 12   l 0.13  ng 6}
    M2  {w 12   l 0.13  ng 6}
    M3  {w 80   l 0.13  ng 40}
    M4  {w 8    l 0.5   ng 4   m 30}
    R1  {w 0.5  l 2}
    R2  {w 0.5  l 18}
    R3  {w 0.5  l 20}
    R4  {w 0.5  l 20}
    R5  {w 2    l 1.6}
    R6  {w 2    l 1.6}
    C1  {w 3.4  l 3.4}
    C2  {w 3.4  l 3.4}
}

# ------------------------------------------------------------------ plan
# Distances in um from the centre of the pair row, which has point
# symmetry about the origin. The gate straps run on Metal3 and the output
# buses on Metal4, each bus a track wide and bus beyond its strap. The pair
# ring keeps ring clear of the buses. The loads stand over the pair ring,
# load from the axis. Rings of different cells are kept gap apart, because
# their contacts would not line up. The tail rows hang below M3, columns M4
# units a row, and the bias resistors stand bias below the caps.

set plan {
    bus      0.5
    track    0.3
    ring     0.9
    load     2.04
    gap      0.5
    columns  5
    bias     0.7
}

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout cml_buffer]
file mkdir $outdir
cd $outdir
file delete -force {*}[glob -nocomplain *.mag *.ext *.gds *.spice]

drc off
load cml_buffer -force
units microns
snap internal
box 0 0 0 0

# ------------------------------------------------------------------ drawing

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer x1 x2 y {height 0.3}} {
    rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A via of one cut. The 0.29 um side leaves the 0.05 um end cover that the
# cut needs on two opposite sides.
proc cut {layer x y {wx 0.2} {wy 0.29}} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] \
        [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# Metal2 to Metal4 are at least 0.144 um2 wherever a via lands
proc pad {layer x y {wx 0.38} {wy 0.38}} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] \
        [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

proc tag {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# a cell of the kit's generator with the centre of its outline at cx cy
proc place {name device params cx cy} {
    set values [sg13g2::${device}_defaults]
    dict for {key value} $params {
        dict set values $key $value
    }
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$values
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

# an sg13_lv_nmos with one finger of width w and its guard ring; returns
# the geometry that the routing needs
proc mos {name w l nf cx cy {extra {}}} {
    place $name sg13_lv_nmos [dict merge \
        [dict create w $w l $l nf $nf guard 1 conn_gates 1] $extra] $cx $cy
    return [dict create cx $cx cy $cy nf $nf w $w pitch [expr {$l + 0.38}]]
}

# outline of a device: ring centre to ring centre
proc span {nf l} {
    return [expr {$nf * ($l + 0.38) + 1.02}]
}

# x of source/drain column k, counted from the left
proc column {dev k} {
    dict with dev {
        return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
}

# via2 onto every other column from first, at height dy over the centre
proc columnvias {dev first dy} {
    for {set k $first} {$k <= [dict get $dev nf]} {incr k 2} {
        cut via2 [column $dev $k] [expr {[dict get $dev cy] + $dy}]
    }
}

# via2 along the upper or lower gate strap (side 1 or -1)
proc gatevia {dev side} {
    dict with dev {
        set y [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    }
    rect via2 [expr {[column $dev 0] + 0.1}] [expr {$y - 0.1}] \
        [expr {[column $dev [dict get $dev nf]] - 0.1}] [expr {$y + 0.1}]
    return $y
}

# substrate ring on the box x1 y1 x2 y2 (ring centre line), 0.3 um of ptap
# with a row of contacts; the rows stop short of the corners, as the
# generator's rings do
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psubdiff [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        rect psubdiffcont [expr {$a + 0.35}] [expr {$b - 0.08}] [expr {$c - 0.35}] [expr {$d + 0.08}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psubdiff [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        rect psubdiffcont [expr {$a - 0.08}] [expr {$b + 0.35}] [expr {$c + 0.08}] [expr {$d - 0.35}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

# rppd bar of the size table, upright, centred on cx cy; returns the
# heights of its upper and lower terminals
proc resistor {name cx cy} {
    global size poly
    set w [dict get $size $name w]
    set l [dict get $size $name l]
    place [string tolower $name] rppd [dict create w $w l $l bar 0] $cx $cy
    lappend poly [list [expr {$cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.43}] \
                       [expr {$cx + $w / 2.0}] [expr {$cy + $l / 2.0 + 0.43}]]
    return [list [expr {$cy + $l / 2.0 + 0.24}] [expr {$cy - $l / 2.0 - 0.24}]]
}

# outline of a resistor of the size table, ring centre to ring centre
proc barheight {name} {
    global size
    return [expr {[dict get $size $name l] + 1.98}]
}

proc barwidth {name} {
    global size
    return [expr {[dict get $size $name w] + 1.12}]
}

# Metal2 widened about a resistor terminal, then via2 and a Metal3 pad
proc terminal {x y width} {
    hline metal2 [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] $y 0.37
    cut via2 $x $y [expr {$width - 0.2}] 0.29
    hline metal3 [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] $y 0.37
}

set poly  {}
set gap   [dict get $plan gap]
set track [dict get $plan track]

# ------------------------------------------------------------------ pair row
# Unit k has its drain in the middle and a source at each side, shared
# with the next unit. M1 units (even k) and M2 units (odd k) alternate,
# with a one-finger dummy at each end whose gate and both sides are on CS.
# The generator offsets a device contacted on one side only, so
# top-contacted cells sit 0.095 um high and the others 0.095 um low to put
# all fingers on one line. M1 gates are contacted at the top, M2 gates at
# the bottom, each unit's bar by one via stack onto its strap.
#
# The sources are joined by a Metal2 strap across the middle of the row,
# which leaves at both ends for the CS plate, so that no CS wire passes a
# gate stack or crosses a gate strap. Each drain rises at the end of its
# column away from its own gate and leaves on Metal4 that way: M1 drains
# to the OUTN bus under the row, M2 drains to the OUTP bus over it. A drain
# then crosses only the other device's gate strap, whose signal is in
# phase with it.

set l1     [dict get $size M1 l]
set finger [expr {[dict get $size M1 w] / [dict get $size M1 ng]}]
set units  [expr {([dict get $size M1 ng] + [dict get $size M2 ng]) / 2}]
set col    [expr {$l1 + 0.38}]
set upitch [expr {2 * $col}]
set top    [expr {$finger / 2.0 - 0.07}]
set gy     [expr {$finger / 2.0 + 0.22}]
set gv     [expr {$gy + 0.1}]
set ydrain [expr {$top - 0.145}]
set bus    [expr {$gv + 0.1 + [dict get $plan bus] + $track / 2.0}]

# gate bar of a unit or dummy (side 1 top, -1 bottom) to a Metal2 pad
proc gatestack {x side} {
    global gy gv
    rect metal1 [expr {$x - 0.175}] [expr {$side * ($gy - 0.08)}] \
        [expr {$x + 0.175}] [expr {$side * ($gv + 0.13)}]
    cut via1 $x [expr {$side * $gv}] 0.29 0.2
    rect metal2 [expr {$x - 0.19}] [expr {$side * ($gy - 0.06)}] \
        [expr {$x + 0.19}] [expr {$side * ($gy + 0.32)}]
}

proc unitx {k} {
    global units upitch
    return [expr {($k - ($units - 1) / 2.0) * $upitch}]
}

set sources {}
for {set k 0} {$k < $units} {incr k} {
    set x [unitx $k]
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    place p$k sg13_lv_nmos [dict create w $finger l $l1 nf 2 guard 0 conn_gates 1 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] viagate 0 viasrc 0 viadrn 0] \
        $x [expr {$side * 0.095}]
    lappend sources [expr {$x - $col}]

    gatestack $x $side
    cut via2 $x [expr {$side * $gv}] 0.29 0.2

    set y [expr {-$side * $ydrain}]
    foreach layer {via1 via2 via3} {
        cut $layer $x $y
    }
    pad metal2 $x $y 0.5 0.3
    pad metal3 $x $y 0.5 0.3
    vline metal4 $x [expr {$y + $side * 0.145}] [expr {-$side * ($bus + $track / 2.0)}]
}
lappend sources [expr {[unitx [expr {$units - 1}]] + $col}]

# dummies: the left one contacted at the bottom, the right one at the top
set first  [unitx 0]
set last   [unitx [expr {$units - 1}]]
set xleft  [expr {$first - 2 * $col}]
set xright [expr {$last + 2 * $col}]
foreach {name x side} [list dl [expr {$first - 1.5 * $col}] -1 dr [expr {$last + 1.5 * $col}] 1] {
    place $name sg13_lv_nmos [dict create w $finger l $l1 nf 1 guard 0 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] viagate 0 viasrc 0 viadrn 0] \
        $x [expr {$side * 0.095}]
    gatestack $x $side
    rect metal2 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] [expr {$side * $gy}]
}
lappend sources $xleft $xright

# source strap, and its two legs down past the ring to the CS plate
set xring [expr {$xright + 0.15 + 0.6}]
set yring [expr {$bus + $track / 2.0 + [dict get $plan ring] + 0.15}]
set ycs   [expr {-$yring - 0.6}]
foreach x $sources {
    cut via1 $x 0
}
hline metal2 [expr {$xleft - 0.1}] [expr {$xright + 0.1}] 0 0.29
foreach x [list $xleft $xright] {
    vline metal2 $x [expr {$ycs - 0.2}] 0
    cut via2 $x $ycs
}

# buses and ring
set xa [unitx [expr {$units - 2}]]
set xb [unitx 1]
hline metal4 [expr {$first - 0.1}] [expr {$xa + 0.1}] [expr {-$bus}] $track
hline metal4 [expr {$xb - 0.1}] [expr {$last + 0.1}] $bus $track
ring [expr {-$xring}] [expr {-$yring}] $xring $yring

# ------------------------------------------------------------------ enable switch and tail
# M3 sits under the pair ring: CS on its odd columns, TAIL on the even
# ones, EN along its lower gate strap. A Metal3 plate joins the pair's
# sources to its CS strap. The M4 units follow, TAIL on their odd columns
# and VSS on the even (outer) ones, so that the smaller side carries the
# tail node. Their via columns cover 80% of the contacts, as the core's
# mirror units do, to keep Metal2 clear of the gate straps of a 0.5 um
# device.

set w3  [expr {[dict get $size M3 w] / [dict get $size M3 ng]}]
set h3  [expr {$w3 + 1.18}]
set yE  [expr {-$yring - 0.3 - $gap - $h3 / 2.0}]
set me  [mos m3 $w3 [dict get $size M3 l] [dict get $size M3 ng] 0 $yE]
set ymcs [expr {$yE + 0.45}]
set ytl [expr {$yE - 0.45}]
hline metal3 [expr {[column $me 0] - 0.2}] [expr {[column $me [dict get $me nf]] + 0.2}] $ymcs
hline metal3 [expr {[column $me 0] - 0.2}] [expr {[column $me [dict get $me nf]] + 0.2}] $ytl
rect metal3 [expr {$xleft - 0.2}] $ymcs [expr {$xright + 0.2}] [expr {$ycs + 0.2}]
columnvias $me 1 0.45
columnvias $me 0 -0.45
set yen [gatevia $me -1]

set w4    [expr {[dict get $size M4 w] / [dict get $size M4 ng]}]
set l4    [dict get $size M4 l]
set nf4   [dict get $size M4 ng]
set ncol  [dict get $plan columns]
set nrow  [expr {[dict get $size M4 m] / $ncol}]
set cell4 [span $nf4 $l4]
set h4    [expr {$w4 + 1.18}]
set xbank [expr {$ncol * $cell4 / 2.0}]
set y0    [expr {$yE - $h3 / 2.0 - 0.3 - $gap - $h4 / 2.0}]
set rows  {}
for {set row 0} {$row < $nrow} {incr row} {
    set y [expr {$y0 - $row * $h4}]
    lappend rows $y
    for {set col4 0} {$col4 < $ncol} {incr col4} {
        set dev [mos mt${row}_$col4 $w4 $l4 $nf4 [expr {($col4 - ($ncol - 1) / 2.0) * $cell4}] $y \
            {viasrc 80 viadrn 80}]
        columnvias $dev 1 0.45
        columnvias $dev 0 -0.45
        gatevia $dev 1
    }
    hline metal3 [expr {-$xbank}] $xbank [expr {$y + 0.45}]
    hline metal3 [expr {-$xbank}] $xbank [expr {$y - 0.45}]
    hline metal3 [expr {-$xbank - 0.9}] $xbank [expr {$y + $w4 / 2.0 + 0.22}] 0.2
}
set ybank [expr {[lindex $rows end] - $h4 / 2.0}]

# ------------------------------------------------------------------ tail risers
# TAIL rises between the unit columns to M3, VSS falls over the unit
# centres to the tie strip under the bank, NBIAS and EN leave at the lower
# edge on the left.

set ytie [expr {$ybank - 1.0}]
for {set col4 1} {$col4 < $ncol} {incr col4} {
    set x [expr {($col4 - $ncol / 2.0) * $cell4}]
    vline metal4 $x [expr {[lindex $rows end] + 0.3}] [expr {$ytl + 0.15}]
    cut via3 $x $ytl
    foreach y $rows {
        cut via3 $x [expr {$y + 0.45}]
    }
}
for {set col4 0} {$col4 < $ncol} {incr col4} {
    set x [expr {($col4 - ($ncol - 1) / 2.0) * $cell4}]
    vline metal4 $x [expr {$ytie - 0.2}] [expr {[lindex $rows 0] - 0.3}]
    cut via3 $x $ytie
    foreach y $rows {
        cut via3 $x [expr {$y - 0.45}]
    }
}

set xnb [expr {-$xbank - 0.6}]
set xen [expr {-$xbank - 1.6}]
set ybottom [expr {$ytie - 1.2}]
vline metal4 $xnb $ybottom [expr {[lindex $rows 0] + $w4 / 2.0 + 0.37}]
foreach y $rows {
    cut via3 $xnb [expr {$y + $w4 / 2.0 + 0.22}] 0.2 0.2
}
hline metal3 [expr {$xen - 0.2}] [expr {[column $me 0] + 0.3}] $yen 0.2
vline metal4 $xen $ybottom [expr {$yen + 0.15}]
cut via3 $xen $yen 0.2 0.2

# ------------------------------------------------------------------ bias resistors and coupling caps
# R3 and R4 stand in columns beside the tail, clear of its rings and of
# the EN riser, with GP and GN at their upper ends and VB at their lower
# ends. R1 over R2 stand outside R3, VB between them. C1 and C2 sit at the ends of the pair row,
# point-symmetric like the pair. Each gate strap runs on Metal3 to the
# inner edge of its cap and rises there into the bottom plate; the
# resistor joins the plate from below on Metal4.

set xouter [expr {max($xbank + 0.15, [span [dict get $size M3 ng] [dict get $size M3 l]] / 2.0 + 0.15)}]
set xr [expr {max($xouter + $gap + 0.15 + [barwidth R3] / 2.0, -$xen + 0.6)}]
set xq [expr {$xr + [barwidth R3] / 2.0 + 0.3 + $gap + [barwidth R1] / 2.0}]
set capw  [dict get $size C1 w]
set plate [expr {$capw + 1.2}]
set xc    [expr {$xring + 0.15 + $gap + $plate / 2.0}]
set xin   [expr {$xc - $plate / 2.0 + 0.3}]
set coltop [expr {-$plate / 2.0 - [dict get $plan bias]}]

place c1 cap_cmim [dict create w $capw l [dict get $size C1 l]] [expr {-$xc}] 0
place c2 cap_cmim [dict create w [dict get $size C2 w] l [dict get $size C2 l]] $xc 0
select cell c2
sideways
upsidedown
select clear

lassign [resistor R3 [expr {-$xr}] [expr {$coltop - [barheight R3] / 2.0}]] r3top r3low
lassign [resistor R4 $xr [expr {$coltop - [barheight R4] / 2.0}]] r4top r4low
lassign [resistor R1 [expr {-$xq}] [expr {$coltop - [barheight R1] / 2.0}]] r1top r1low
set y [expr {$coltop - [barheight R1] - [barheight R2] / 2.0}]
lassign [resistor R2 [expr {-$xq}] $y] r2top r2low

# gate straps into the plates, resistors up to the plates
set yplate [expr {-$plate / 2.0 + 0.3}]
foreach {side xunit top} [list 1 [expr {$xa + 0.19}] $r3top -1 [expr {$xb - 0.19}] $r4top] {
    set y [expr {$side * $gv}]
    set x [expr {-$side * $xin}]
    hline metal3 $x $xunit $y 0.2
    cut via3 $x $y 0.29 0.2
    pad metal4 $x $y 0.4 0.4
    cut via4 $x $y 0.29 0.29

    set x [expr {-$side * $xr}]
    set xp [expr {-$side * ($xc + $plate / 2.0 - 0.3)}]
    terminal $x $top 0.6
    cut via3 $x $top 0.2 0.29
    vline metal4 $x [expr {$top - 0.2}] [expr {$yplate + 0.15}] 0.3
    hline metal4 $x $xp $yplate 0.3
    cut via4 $xp $yplate 0.29 0.29
}

# VB: R1 to R2 across the ring that they share, then down to a Metal5
# line that joins the lower ends of R3 and R4
rect metal2 [expr {-$xq - 0.18}] $r2top [expr {-$xq + 0.18}] $r1low
terminal [expr {-$xq}] $r2top 0.6
set yvb $r3low
vline metal4 [expr {-$xq}] [expr {$yvb - 0.2}] [expr {$r2top + 0.2}] 0.3
cut via3 [expr {-$xq}] $r2top 0.2 0.29
cut via4 [expr {-$xq}] $yvb 0.29 0.29
hline metal5 [expr {-$xq - 0.2}] [expr {$xr + 0.2}] $yvb 0.4
foreach x [list [expr {-$xr}] $xr] {
    terminal $x $yvb 0.6
    cut via3 $x $yvb 0.29 0.29
    rect metal4 [expr {$x - 0.2}] [expr {$yvb - 0.2}] [expr {$x + 0.2}] [expr {$yvb + 0.2}]
    cut via4 $x $yvb 0.29 0.29
}

# substrate tie strip under the bank, gap clear of the R3 and R4 rings
set xtie [expr {$xr - [barwidth R3] / 2.0 - 0.15 - $gap - 0.15}]
rect psubdiff [expr {-$xtie}] [expr {$ytie - 0.5}] $xtie [expr {$ytie + 0.5}]
foreach layer {psubdiffcont via1 via2} {
    hline $layer [expr {-$xtie + 0.2}] [expr {$xtie - 0.2}] $ytie 0.6
}

# R2's lower end down its column and under R3 to the VSS bus
terminal [expr {-$xq}] $r2low 0.6
vline metal3 [expr {-$xq}] $ytie $r2low 0.37
hline metal3 [expr {-$xq - 0.185}] [expr {-$xtie + 0.6}] $ytie 0.6

# ------------------------------------------------------------------ loads
# R5 and R6 side by side over the pair ring, their lower terminals on the
# outputs. OUTP comes up from its bus on Metal4, OUTN from the bus under
# the row on Metal5 over a source column, clear of the drain stubs, and
# both go on over their own load to the upper edge.

set xl   [dict get $plan load]
set yld  [expr {$yring + 0.3 + $gap + [barheight R5] / 2.0}]
set tops {}
foreach {name side} {R5 -1 R6 1} {
    lassign [resistor $name [expr {$side * $xl}] $yld] top low
    lappend tops $top
    terminal [expr {$side * $xl}] $low [expr {[dict get $size $name w] + 0.4}]
    terminal [expr {$side * $xl}] $top [expr {[dict get $size $name w] + 0.4}]
    cut via3 [expr {$side * $xl}] $low 0.2 0.29
}
set low [expr {$yld - [dict get $size R5 l] / 2.0 - 0.24}]
set yvdd [expr {[tcl::mathfunc::max {*}$tops] + 0.9}]
foreach {name side} {R5 -1 R6 1} top $tops {
    set x [expr {$side * $xl}]
    set width [expr {[dict get $size $name w] + 0.4}]
    rect metal3 [expr {$x - $width / 2.0}] $top [expr {$x + $width / 2.0}] $yvdd
}
set ytop [expr {$yvdd + 1.0}]
set xvdd [expr {$xq + [barwidth R1] / 2.0 + 0.5}]
hline metal3 [expr {-$xvdd - 0.15}] [expr {$xl + [barwidth R6] / 2.0}] $yvdd 0.6

vline metal4 $xl [expr {$bus - $track / 2.0}] $ytop 0.3
cut via4 [expr {-$xl}] [expr {-$bus}] 0.29 0.29
pad metal4 [expr {-$xl}] $low 0.4 0.4
cut via4 [expr {-$xl}] $low 0.29 0.29
vline metal5 [expr {-$xl}] [expr {-$bus - 0.2}] $ytop 0.3

# VDD down the left edge to R1
vline metal4 [expr {-$xvdd}] [expr {$r1top - 0.25}] [expr {$yvdd + 0.3}] 0.3
cut via3 [expr {-$xvdd}] $yvdd 0.2 0.29
terminal [expr {-$xq}] $r1top 0.6
hline metal3 [expr {-$xvdd - 0.15}] [expr {-$xq}] $r1top 0.37
cut via3 [expr {-$xvdd}] $r1top 0.2 0.29

# ------------------------------------------------------------------ ports
# In the order of the schematic's subcircuit, then the inner nets.

tag VDD   metal3 -1.0 [expr {$yvdd - 0.3}] 1.0 [expr {$yvdd + 0.3}] 1
tag VSS   metal3 -1.0 [expr {$ytie - 0.3}] 1.0 [expr {$ytie + 0.3}] 2
tag INP   metal6 [expr {-$xc - 1.0}] -1.0 [expr {-$xc + 1.0}] 1.0 3
tag INN   metal6 [expr {$xc - 1.0}] -1.0 [expr {$xc + 1.0}] 1.0 4
tag OUTP  metal4 [expr {$xl - 0.15}] [expr {$ytop - 0.6}] [expr {$xl + 0.15}] $ytop 5
tag OUTN  metal5 [expr {-$xl - 0.15}] [expr {$ytop - 0.6}] [expr {-$xl + 0.15}] $ytop 6
tag NBIAS metal4 [expr {$xnb - 0.1}] $ybottom [expr {$xnb + 0.1}] [expr {$ybottom + 0.6}] 7
tag EN    metal4 [expr {$xen - 0.1}] $ybottom [expr {$xen + 0.1}] [expr {$ybottom + 0.6}] 8
tag GP    metal3 [expr {-$xin - 0.1}] [expr {$gv - 0.1}] [expr {-$xin + 0.5}] [expr {$gv + 0.1}]
tag GN    metal3 [expr {$xin - 0.5}] [expr {-$gv - 0.1}] [expr {$xin + 0.1}] [expr {-$gv + 0.1}]
tag CS    metal3 [expr {$xleft - 0.2}] [expr {$ycs - 0.2}] [expr {$xleft + 0.4}] [expr {$ycs + 0.2}]
set x [column $me 0]
tag TAIL  metal3 [expr {$x - 0.2}] [expr {$ytl - 0.15}] [expr {$x + 0.4}] [expr {$ytl + 0.15}]
tag VB    metal4 [expr {-$xq - 0.15}] [expr {$yvb + 1.0}] [expr {-$xq + 0.15}] [expr {$yvb + 1.6}]

# ------------------------------------------------------------------ EXTBlock
# Magic writes rppd without EXTBlock (111/0), which the kit's deck and the
# GDS reader both need to see the resistor. A small GDS of EXTBlock boxes,
# 0.18 um round each resistor's poly, is written here and placed read-only,
# so that it passes into the layout's GDS unchanged.

proc record {type data} {
    return [binary format Sa* [expr {[string length $data] + 4}] $type]$data
}

proc gdsname {value} {
    if {[string length $value] % 2} { append value \0 }
    return $value
}

# GDS eight-byte real: base-16 exponent in excess 64, 56-bit mantissa
proc real8 {value} {
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    return [binary format c $exponent][string range [binary format W $mantissa] 1 end]
}

proc blockfile {file cell boxes} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record \x00\x02 [binary format S 600]]
    append data [record \x01\x02 $stamp]
    append data [record \x02\x06 [gdsname extblock]]
    append data [record \x03\x05 "[real8 1e-3][real8 1e-9]"]
    append data [record \x05\x02 $stamp]
    append data [record \x06\x06 [gdsname $cell]]
    foreach box $boxes {
        lassign [lmap v $box {expr {round($v * 1000)}}] x1 y1 x2 y2
        append data [record \x08\x00 {}]
        append data [record \x0d\x02 [binary format S 111]]
        append data [record \x0e\x02 [binary format S 0]]
        append data [record \x10\x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [record \x11\x00 {}]
    }
    append data [record \x07\x00 {}]
    append data [record \x04\x00 {}]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
}

set boxes [lmap box $poly {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}]
blockfile extblock.gds cml_buffer_extblock $boxes
gds readonly true
gds read extblock.gds
load cml_buffer
box 0 0 0 0
getcell cml_buffer_extblock child 0 0 parent 0 0

# ------------------------------------------------------------------ output

select top cell
lassign [select bbox] bx1 by1 bx2 by2
writeall force
gds write ../cml_buffer.gds

# ------------------------------------------------------------------ extraction

source [file join $root scripts fingers.tcl]
fingers::netlist cml_buffer layout/cml_buffer.tcl
puts "layout: build/layout/cml_buffer.gds and cml_buffer.spice,\
    [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
quit -noprompt
