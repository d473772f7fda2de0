# ------------------------------------------------------------------------------
# vco_core.tcl  Magic layout of the oscillator core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ sizes
# Fingers of one drawn device. M1 and M2 are two pair segments each, MV1 and
# MV2 four varactor segments each, MT1 and MT2 twenty mirror units each.
# drain and source give the via1 column of each side in % of the contact
# (the generator's viadrn and viasrc): long devices take a shorter column to
# keep Metal2 clear of the gate strap; a signed value anchors the column at
# one end (- at the top, + at the bottom). The pair and the strip switches
# put their drain vias in the upper half and their source vias in the lower
# half, so that drain and source Metal2 do not face each other along
# the fingers: in a 14-finger device that cuts the drain-source coupling of
# each finger from 0.53 fF to 0.31 fF (flat Magic extraction of one device).
# The mirror diode keeps 70% columns, so that its drain bridge clears its
# source columns.

set size {
    pair      {nf 24  w 2  l 0.13  drain -45  source +45}
    pairdummy {nf 2   w 2  l 0.13  drain 100  source 100}
    varactor  {nf 23  w 2  l 0.5   drain 70   source 70}
    mirror    {nf 4   w 2  l 0.5   drain 80   source 80}
    diode     {nf 4   w 2  l 0.5   drain 70   source 70}
    enable    {nf 40  w 2  l 0.13  drain 100  source 100}
    strip     {nf 20  w 2  l 0.13  drain -45  source +45}
}

# ------------------------------------------------------------------ plan
# Row centres, tracks and riser pitch in um; the core is mirrored about x = 0.
# TP and TN, and SP and SN, run 1.4 um apart: Magic's Metal3 sidewall term is
# 37.7 aF/um over (gap - 0.045 um), so a 0.6 um gap would couple them three
# times as much, and a coupling between the two halves counts twice in the
# differential mode.

set plan {
    pair      0.0
    tp        5.0
    tn        7.0
    sp       -5.0
    sn       -7.0
    enable   -9.5
    mirror  -14.6
    varactor -25.5
    track     0.6
    pitch     1.2
    stripy    3.0
}

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout vco_core]
file mkdir $outdir
cd $outdir
file delete -force {*}[glob -nocomplain *.mag *.ext *.gds *.spice]

drc off
load vco_core -force
units microns
snap internal
box 0 0 0 0

# ------------------------------------------------------------------ drawing

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.6}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.6}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc tag {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# a device of the kit's generator, centred on cx cy, with its geometry
proc device {name kind cx cy} {
    global size
    set params [sg13g2::sg13_lv_nmos_defaults]
    dict for {key value} [dict get $size $kind] {
        if {$key eq "drain"} {
            dict set params viadrn $value
        } elseif {$key eq "source"} {
            dict set params viasrc $value
        } else {
            dict set params $key $value
        }
    }
    dict set params guard 1
    dict set params conn_gates 1
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$params
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    set nf [dict get $params nf]
    set w  [dict get $params w]
    set l  [dict get $params l]
    set pitch [expr {$l + 0.38}]
    return [dict create cx $cx cy $cy nf $nf w $w pitch $pitch \
        width [expr {$nf * $pitch + 1.02}] height [expr {$w + 1.18}]]
}

# ring-to-ring width and height of a device of the size table
proc span {kind} {
    global size
    dict with size $kind {
        return [expr {$nf * ($l + 0.38) + 1.02}]
    }
}

proc rowheight {kind} {
    global size
    return [expr {[dict get $size $kind w] + 1.18}]
}

# x of source/drain column k (even columns are drains)
proc column {dev k} {
    dict with dev {
        return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
}

proc columns {dev which} {
    set list {}
    for {set k 0} {$k <= [dict get $dev nf]} {incr k} {
        if {$which eq "all" || ($which eq "drain") == ($k % 2 == 0)} {
            lappend list $k
        }
    }
    return $list
}

# Metal3 strap over the device at offset dy, tied by via2 to the chosen columns
proc strap {dev which dy height} {
    set y [expr {[dict get $dev cy] + $dy}]
    set x1 [expr {[column $dev 0] - 0.1}]
    set x2 [expr {[column $dev [dict get $dev nf]] + 0.1}]
    hline metal3 $x1 $x2 $y $height
    vias $dev $which $dy $height
}

# via2 from the chosen columns to a Metal3 line at offset dy
proc vias {dev which dy height} {
    set y [expr {[dict get $dev cy] + $dy}]
    foreach k [columns $dev $which] {
        set x [column $dev $k]
        rect via2 [expr {$x - 0.1}] [expr {$y - $height / 2}] \
            [expr {$x + 0.1}] [expr {$y + $height / 2}]
    }
}

# gate strap of the device (side 1 top, -1 bottom): its centre line
proc gatey {dev side} {
    dict with dev {
        return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    }
}

# short Metal3 tap on a gate strap from x1 to x2, with via2 where it lies
# over the strap; the generator's strap carries the gate along the device
proc gatetap {dev side x1 x2} {
    set y [gatey $dev $side]
    hline metal3 $x1 $x2 $y 0.2
    set v1 [expr {max($x1 + 0.1, [column $dev 0] + 0.1)}]
    set v2 [expr {min($x2 - 0.1, [column $dev [dict get $dev nf]] - 0.1)}]
    rect via2 $v1 [expr {$y - 0.1}] $v2 [expr {$y + 0.1}]
}

proc gatevia {dev side} {
    set y [gatey $dev $side]
    rect via2 [expr {[column $dev 0] + 0.1}] [expr {$y - 0.1}] \
        [expr {[column $dev [dict get $dev nf]] - 0.1}] [expr {$y + 0.1}]
}

# Metal2 plate from the chosen source/drain stripes to the top gate strap.
# The plate covers the strap's via bumps, which would leave notches.
proc bridge {dev which} {
    set cy [dict get $dev cy]
    set x1 [expr {[column $dev 0] - 0.1}]
    set x2 [expr {[column $dev [dict get $dev nf]] + 0.1}]
    set y2 [expr {[gatey $dev 1] + 0.1}]
    if {$which eq "all"} {
        rect metal2 $x1 [expr {$cy + 0.6}] $x2 $y2
        return
    }
    rect metal2 $x1 [expr {$cy + 0.92}] $x2 $y2
    foreach k [columns $dev $which] {
        set x [column $dev $k]
        rect metal2 [expr {$x - 0.1}] [expr {$cy + 0.6}] [expr {$x + 0.1}] [expr {$cy + 0.95}]
    }
}

# Metal4 stub from a Metal3 line at y1 to one at y2, with via3 at both ends
proc stub {x y1 h1 y2 h2} {
    set ends [list [expr {$y1 - $h1 / 2}] [expr {$y1 + $h1 / 2}] \
                   [expr {$y2 - $h2 / 2}] [expr {$y2 + $h2 / 2}]]
    vline metal4 $x [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
    via3 $x $y1 $h1
    via3 $x $y2 $h2
}

proc via3 {x y height} {
    rect via3 [expr {$x - 0.3}] [expr {$y - $height / 2}] \
        [expr {$x + 0.3}] [expr {$y + $height / 2}]
}

# substrate tie from the ptap to Metal4
proc subtie {x y} {
    rect psubdiff [expr {$x - 0.45}] [expr {$y - 1.15}] [expr {$x + 0.45}] [expr {$y + 1.15}]
    rect psubdiffcont [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y + 1.0}]
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y + 0.9}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y + 0.9}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y + 0.9}]
}

set yP    [dict get $plan pair]
set yE    [dict get $plan enable]
set yT    [dict get $plan mirror]
set yV    [dict get $plan varactor]
set track [dict get $plan track]
set pitch [dict get $plan pitch]

# ------------------------------------------------------------------ pair, ABBA with dummies
# A is M1 (drain TP, gate TN, source SP), B is M2.

set seg   [span pair]
set dummy [span pairdummy]
set order {D A B B A D}
set x [expr {-(4 * $seg + 2 * $dummy) / 2.0}]
set index 0
set pair {}
foreach kind $order {
    set width [expr {$kind eq "D" ? $dummy : $seg}]
    set cx [expr {$x + $width / 2.0}]
    set x  [expr {$x + $width}]
    incr index
    if {$kind eq "D"} {
        set dev [device pd$index pairdummy $cx $yP]
        bridge $dev all
        strap $dev all 0 1.6
        lappend pair [list D $dev]
    } else {
        lappend pair [list $kind [device p$index pair $cx $yP]]
    }
}
set pairx1 [expr {-(4 * $seg + 2 * $dummy) / 2.0}]
set pairx2 [expr {-$pairx1}]

# drain stubs on the outer side of each segment, gate stubs on the inner
set net {A {drain tp gate tn source sp} B {drain tn gate tp source sn}}
foreach entry $pair {
    lassign $entry kind dev
    if {$kind eq "D"} { continue }
    set cx [dict get $dev cx]
    set side [expr {$cx < 0 ? -1 : 1}]
    strap $dev drain  0.45 0.3
    strap $dev source -0.45 0.3
    set gx [expr {$cx - 2.0 * $side}]
    gatetap $dev 1 [expr {$gx - 0.6}] [expr {$gx + 0.6}]
    stub [expr {$cx + 2.0 * $side}] [expr {$yP + 0.45}] 0.3 [dict get $plan [dict get $net $kind drain]] $track
    stub [expr {$cx - 2.0 * $side}] [gatey $dev 1] 0.2 [dict get $plan [dict get $net $kind gate]] $track
    stub $cx [expr {$yP - 0.45}] 0.3 [dict get $plan [dict get $net $kind source]] $track
}

# ------------------------------------------------------------------ isolbox
# The well box leaves 1.6 um between the device rings and the ntap ring.

set wellx [expr {$pairx2 + 1.6}]
set welly [expr {[dict get $size pair w] / 2.0 + 0.59 + 0.46 + 1.6}]
box [expr {-$wellx}] [expr {$yP - $welly}] $wellx [expr {$yP + $welly}]
sg13g2::deep_nwell_draw

# The generator's nBuLay ends 0.365 um inside the NWell ring, short of the
# 0.62 um overlap that an isolated p-well needs (nmosi.d), so it is widened.
box grow c 0.3
paint dnwell
set isolbox [list [expr {2 * $wellx + 0.66}] [expr {2 * $welly + 0.66}]]

# ------------------------------------------------------------------ enable switches
# ME1 drain SP, source TLP; ME2 drain SN, source TLN; gates EN.

set enw [span enable]
set ecx [expr {$enw / 2.0 + 1.0}]
set me1 [device me1 enable [expr {-$ecx}] $yE]
set me2 [device me2 enable $ecx $yE]
foreach dev [list $me1 $me2] {
    strap $dev drain  0.5 0.6
    strap $dev source -0.5 0.6
}
# EN is a static level: the generator's gate straps carry it along each
# device, and a short Metal3 band joins the two at their inner ends, where
# the port sits. A band along the whole strap would add 6 fF from EN to SP.
set join [list [expr {[column $me1 [dict get $me1 nf]] - 2.0}] [expr {[column $me2 0] + 2.0}]]
gatetap $me1 1 {*}$join
gatetap $me2 1 {*}$join

# four drain stubs each, clear of the pair's source stubs
set reach [expr {0.4 * $enw}]
foreach offset {-0.25 -0.06 0.08 0.41} {
    stub [expr {-$ecx + $offset * $enw}] [expr {$yE + 0.5}] 0.6 [dict get $plan sp] $track
    stub [expr {$ecx - $offset * $enw}] [expr {$yE + 0.5}] 0.6 [dict get $plan sn] $track
}

# ------------------------------------------------------------------ tail mirror
# Three rows of ncol units with a dummy at each end. A is MT1 (TLP), B is
# MT2 (TLN), the diode MB0 sits at the centre of the middle row. A and B
# fill the checkerboard about the diode, and the site beside it takes a
# dummy so that each side keeps (3 ncol - 2) / 2 units.

set ncol 14
set unit [span mirror]
set rowh [rowheight mirror]
set mid  [expr {($ncol - 1) / 2.0}]
set mirror {}
for {set row 0} {$row < 3} {incr row} {
    for {set col -1} {$col <= $ncol} {incr col} {
        if {$col < 0 || $col >= $ncol || ($row == 1 && $col == $ncol / 2 - 1)} {
            set kind D
        } elseif {$row == 1 && $col == $ncol / 2} {
            set kind C
        } elseif {($row + $col) % 2 == 0} {
            set kind A
        } else {
            set kind B
        }
        set dev [device mt${row}_[expr {$col + 1}] [expr {$kind eq "C" ? "diode" : "mirror"}] \
            [expr {($col - $mid) * $unit}] [expr {$yT - $row * $rowh}]]
        lappend mirror [list $kind $row $dev]
    }
}

set halfrow [expr {($mid + 1.5) * $unit}]
set halfvar [expr {2 * [span varactor]}]
set rise1 [expr {max($halfrow, $halfvar) + 1.2}]
set rise2 [expr {$rise1 + $pitch}]
set rise3 [expr {$rise2 + $pitch}]

# The tail drains sit at the source nodes, behind the enable switches, so
# every femtofarad on TLP or TLN is fixed capacitance beside the varactor.
# Each row carries TLP and TLN on Metal3 straps 1 um apart with the VSS
# strap between them as a shield, and the two straps end at the mirror:
# TLP rises on Metal4 over the left dummy column, TLN over the right one.
# The straps swap sides from row to row, so that each drain has the NBIAS
# band above it in some rows and not in others. Only VSS and NBIAS run on
# to the risers at the core's edge.

set tailx [expr {($mid + 1) * $unit}]
set first [expr {-$mid * $unit - 2 * ([dict get $size mirror l] + 0.38) - 0.3}]
set tailtop [expr {[dict get $plan enable] - 0.5}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$yT - $row * $rowh}]
    set dp [expr {$row % 2 == 0 ? 0.5 : -0.5}]
    hline metal3 [expr {-$tailx - 0.3}] [expr {-$first}] [expr {$y + $dp}] 0.2
    hline metal3 $first [expr {$tailx + 0.3}] [expr {$y - $dp}] 0.2
    hline metal3 [expr {-$rise3 - 0.3}] [expr {$rise3 + 0.3}] $y 0.2
    hline metal3 [expr {-$rise2 - 0.3}] [expr {$rise2 + 0.3}] [expr {$y + 1.22}] 0.2
    via3 [expr {-$tailx}] [expr {$y + $dp}] 0.2
    via3 $tailx [expr {$y - $dp}] 0.2
    via3 [expr {-$rise3}] $y 0.2
    via3 $rise3 $y 0.2
    via3 [expr {-$rise2}] [expr {$y + 1.22}] 0.2
    via3 $rise2 [expr {$y + 1.22}] 0.2
}

foreach entry $mirror {
    lassign $entry kind row dev
    set dp [expr {$row % 2 == 0 ? 0.5 : -0.5}]
    switch $kind {
        A {
            vias $dev drain $dp 0.2
            vias $dev source 0 0.2
            gatevia $dev 1
        }
        B {
            vias $dev drain [expr {-$dp}] 0.2
            vias $dev source 0 0.2
            gatevia $dev 1
        }
        C {
            bridge $dev drain
            vias $dev source 0 0.2
            gatevia $dev 1
        }
        D {
            bridge $dev all
            vias $dev all 0 0.2
        }
    }
}

# ------------------------------------------------------------------ varactors, ABBA in two rows
# Each of the four columns holds two devices of one varactor, so MV1 (gate
# VGP) and MV2 (gate VGN) share a centre. In the upper row the VGP band runs
# on the top gate strap and the VGN band on the bottom one; the lower row
# swaps them, so that the two VGN bands face each other between the rows
# and no VGP band runs beside a VGN band.

set varw [span varactor]
set varh [rowheight varactor]
set varactor {}
set gap [expr {[dict get $size varactor w] / 2.0 + 0.22}]
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$yV - $row * $varh}]
    set x [expr {-2 * $varw}]
    foreach kind {A B B A} {
        set dev [device mv${row}_[llength $varactor] varactor [expr {$x + $varw / 2.0}] $y]
        set x [expr {$x + $varw}]
        lappend varactor [list $kind $row $dev]
    }
    set vgp [expr {$row == 0 ? $y + $gap : $y - $gap}]
    set vgn [expr {$row == 0 ? $y - $gap : $y + $gap}]
    hline metal3 [expr {-$rise3 - 0.3}] [expr {$rise3 + 0.3}] $y 1.2
    hline metal3 [expr {-$rise1 - 0.3}] [expr {$rise1 + 0.3}] $vgp 0.2
    hline metal3 [expr {-$rise2 - 0.3}] [expr {$rise2 + 0.3}] $vgn 0.2
    via3 [expr {-$rise3}] $y 1.2
    via3 $rise3 $y 1.2
    via3 [expr {-$rise1}] $vgp 0.2
    via3 $rise1 $vgp 0.2
    via3 [expr {-$rise2}] $vgn 0.2
    via3 $rise2 $vgn 0.2
}
foreach entry $varactor {
    lassign $entry kind row dev
    vias $dev all 0 1.2
    gatevia $dev [expr {($kind eq "A") == ($row == 0) ? 1 : -1}]
}

# ------------------------------------------------------------------ risers
# Metal4 columns on both sides join the rows. TLP and TLN end on the source
# straps of the enable switches.

set mirrorlow [expr {$yT - 2 * $rowh - 0.8}]
set varlow    [expr {$yV - $varh - 1.6}]
set varhigh   [expr {$yV + 1.6}]
hline metal3 [expr {-$tailx - 0.3}] [column $me1 0] $tailtop
hline metal3 [column $me2 [dict get $me2 nf]] [expr {$tailx + 0.3}] $tailtop
vline metal4 [expr {-$tailx}] $mirrorlow [expr {$tailtop + 0.5}]
vline metal4 $tailx $mirrorlow [expr {$tailtop + 0.5}]
via3 [expr {-$tailx}] $tailtop 0.6
via3 $tailx $tailtop 0.6
foreach side {-1 1} {
    vline metal4 [expr {$side * $rise2}] $mirrorlow [expr {$yT + 1.6}]
    vline metal4 [expr {$side * $rise1}] $varlow $varhigh
    vline metal4 [expr {$side * $rise2}] $varlow $varhigh
    vline metal4 [expr {$side * $rise3}] [expr {$varlow - 2.0}] [expr {$yP + 0.6}]
    subtie [expr {$side * $rise3}] [expr {$varlow - 1.2}]
}

# Pair dummies to the well: their gate strap joins the guard ring on Metal1.
# Tied to VSS instead, their drains would forward-bias against the well,
# which sits at the source mid-point.
foreach entry [list [lindex $pair 0] [lindex $pair end]] {
    set dev [lindex $entry 1]
    set cx [dict get $dev cx]
    set cy [dict get $dev cy]
    rect metal1 [expr {$cx - 0.25}] [expr {[gatey $dev 1] - 0.08}] \
        [expr {$cx + 0.25}] [expr {$cy + [dict get $dev height] / 2.0 + 0.08}]
}

# ------------------------------------------------------------------ tracks
# TP, TN above the well and SP, SN below it, each as wide as its stubs.

hline metal3 [expr {$pairx1 + $dummy}] [expr {$pairx2 - $dummy}] [dict get $plan tp] $track
hline metal3 [expr {$pairx1 + $dummy}] [expr {$pairx2 - $dummy}] [dict get $plan tn] $track
hline metal3 [expr {-$ecx - $reach - 0.5}] [expr {$pairx2 - $dummy}] [dict get $plan sp] $track
hline metal3 [expr {$pairx1 + $dummy}] [expr {$ecx + $reach + 0.5}] [dict get $plan sn] $track

# ------------------------------------------------------------------ strip switches
# Switch k joins SkP (drain) and SkN (source); Metal4 lines carry both up
# to the strip ports on the top edge of the column.

set stripw [span strip]
set striph [rowheight strip]
set sx [expr {max($rise3 + 0.3, $ecx + $enw / 2.0 + 0.46) + 5.0 + $stripw / 2.0}]
set top [expr {[dict get $plan tn] + 1.0}]
set strips {}
for {set k 1} {$k <= 7} {incr k} {
    set y [expr {[dict get $plan stripy] - ($k - 1) * $striph}]
    set dev [device ms$k strip $sx $y]
    lappend strips $dev
    strap $dev drain 0.45 0.3
    strap $dev source -0.45 0.3
    gatetap $dev 1 [expr {[column $dev [dict get $dev nf]] - 1.0}] [expr {$sx + $stripw / 2.0 + 1.5}]
    set p [expr {$sx - 3.25 + 0.5 * ($k - 1)}]
    set n [expr {$sx + 0.25 + 0.5 * ($k - 1)}]
    vline metal4 $p [expr {$y + 0.2}] $top 0.25
    vline metal4 $n [expr {$y - 0.7}] $top 0.25
    rect via3 [expr {$p - 0.125}] [expr {$y + 0.3}] [expr {$p + 0.125}] [expr {$y + 0.6}]
    rect via3 [expr {$n - 0.125}] [expr {$y - 0.6}] [expr {$n + 0.125}] [expr {$y - 0.3}]
}

# ------------------------------------------------------------------ ports
# In the order of the schematic's subcircuit.

set ring [expr {$yP + $welly + 0.03}]
tag VDD metal1 -1.0 [expr {$ring - 0.085}] 1.0 [expr {$ring + 0.085}] 1
tag VSS metal4 [expr {-$rise3 - 0.3}] [expr {$varlow - 2.0}] [expr {-$rise3 + 0.3}] [expr {$varlow - 1.4}] 2
tag TP metal3 [expr {$pairx1 + $dummy}] [expr {[dict get $plan tp] - 0.3}] [expr {$pairx1 + $dummy + 0.6}] [expr {[dict get $plan tp] + 0.3}] 3
tag TN metal3 [expr {$pairx2 - $dummy - 0.6}] [expr {[dict get $plan tn] - 0.3}] [expr {$pairx2 - $dummy}] [expr {[dict get $plan tn] + 0.3}] 4
tag SP metal3 [expr {-$ecx - $reach - 0.5}] [expr {[dict get $plan sp] - 0.3}] [expr {-$ecx - $reach + 0.1}] [expr {[dict get $plan sp] + 0.3}] 5
tag SN metal3 [expr {$ecx + $reach - 0.1}] [expr {[dict get $plan sn] - 0.3}] [expr {$ecx + $reach + 0.5}] [expr {[dict get $plan sn] + 0.3}] 6
tag VGP metal4 [expr {-$rise1 - 0.3}] [expr {$varlow}] [expr {-$rise1 + 0.3}] [expr {$varlow + 0.6}] 7
tag VGN metal4 [expr {$rise2 - 0.3}] [expr {$varlow}] [expr {$rise2 + 0.3}] [expr {$varlow + 0.6}] 8
set a1 [lindex $pair 1 1]
set ringtop [expr {[dict get $a1 cy] + [dict get $a1 height] / 2.0}]
tag PW metal1 [expr {[dict get $a1 cx] - 0.5}] [expr {$ringtop - 0.08}] [expr {[dict get $a1 cx] + 0.5}] [expr {$ringtop + 0.08}] 9
tag NBIAS metal4 [expr {-$rise2 - 0.3}] $mirrorlow [expr {-$rise2 + 0.3}] [expr {$mirrorlow + 0.6}] 10
set gy [gatey $me1 1]
tag EN metal3 -0.3 [expr {$gy - 0.1}] 0.3 [expr {$gy + 0.1}] 11
for {set k 1} {$k <= 7} {incr k} {
    set dev [lindex $strips [expr {$k - 1}]]
    set gy [gatey $dev 1]
    set gx [expr {$sx + $stripw / 2.0 + 1.5}]
    tag THERM[expr {$k - 1}] metal3 [expr {$gx - 0.6}] [expr {$gy - 0.1}] $gx [expr {$gy + 0.1}] [expr {11 + $k}]
}
for {set k 1} {$k <= 7} {incr k} {
    set p [expr {$sx - 3.25 + 0.5 * ($k - 1)}]
    tag S${k}P metal4 [expr {$p - 0.125}] [expr {$top - 0.6}] [expr {$p + 0.125}] $top [expr {18 + $k}]
}
for {set k 1} {$k <= 7} {incr k} {
    set n [expr {$sx + 0.25 + 0.5 * ($k - 1)}]
    tag S${k}N metal4 [expr {$n - 0.125}] [expr {$top - 0.6}] [expr {$n + 0.125}] $top [expr {25 + $k}]
}

# tail drains, named for probes
tag TLP metal4 [expr {-$tailx - 0.3}] $mirrorlow [expr {-$tailx + 0.3}] [expr {$mirrorlow + 0.6}]
tag TLN metal4 [expr {$tailx - 0.3}] $mirrorlow [expr {$tailx + 0.3}] [expr {$mirrorlow + 0.6}]

# ------------------------------------------------------------------ isolbox marker
# Magic writes no recognition layer for its deep nwell, and the kit's KLayout
# deck finds an isolbox only under Recog.diode (99/31) with the text isolbox
# (63/0). Both are written here as a small GDS and placed read-only, so they
# pass into the layout's GDS unchanged. The marker ring stays inside the ntap
# ring, which the deck would otherwise no longer take for a well tie. The
# device's area is then that of the nBuLay.

proc record {type data} {
    return [binary format Sa* [expr {[string length $data] + 4}] $type]$data
}

proc gdsstring {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

proc marker {file outer inner label} {
    set nm {apply {{value} {expr {round($value * 1000)}}}}
    lassign [lmap v $outer {{*}$nm $v}] x1 y1 x2 y2
    lassign [lmap v $inner {{*}$nm $v}] u1 v1 u2 v2
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record \x00\x02 [binary format S 600]]
    append data [record \x01\x02 $date]
    append data [record \x02\x06 [gdsstring marker]]
    append data [record \x03\x05 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51]]
    append data [record \x05\x02 $date]
    append data [record \x06\x06 [gdsstring isolbox_mark]]
    foreach box [list [list $x1 $y1 $x2 $v1] [list $x1 $v2 $x2 $y2] \
                      [list $x1 $v1 $u1 $v2] [list $u2 $v1 $x2 $v2]] {
        lassign $box a b c d
        append data [record \x08\x00 {}]
        append data [record \x0d\x02 [binary format S 99]]
        append data [record \x0e\x02 [binary format S 31]]
        append data [record \x10\x03 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
        append data [record \x11\x00 {}]
    }
    lassign [lmap v $label {{*}$nm $v}] tx ty
    append data [record \x0c\x00 {}]
    append data [record \x0d\x02 [binary format S 63]]
    append data [record \x16\x02 [binary format S 0]]
    append data [record \x10\x03 [binary format I2 [list $tx $ty]]]
    append data [record \x19\x06 [gdsstring isolbox]]
    append data [record \x11\x00 {}]
    append data [record \x07\x00 {}]
    append data [record \x04\x00 {}]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
}

set outer [list [expr {-$wellx + 0.175}] [expr {$yP - $welly + 0.175}] \
                [expr {$wellx - 0.175}] [expr {$yP + $welly - 0.175}]]
set inner [list [expr {-$wellx + 0.365}] [expr {$yP - $welly + 0.365}] \
                [expr {$wellx - 0.365}] [expr {$yP + $welly - 0.365}]]
marker isolbox_mark.gds $outer $inner [list 0 [expr {$yP - $welly + 0.27}]]
gds readonly true
gds read isolbox_mark.gds
load vco_core
box 0 0 0 0
getcell isolbox_mark child 0 0 parent 0 0

# ------------------------------------------------------------------ output

select top cell
writeall force
gds write ../vco_core.gds

# ------------------------------------------------------------------ extraction
# Magic finds no device in the deep nwell, so the isolbox of the schematic
# goes in ahead of the wiring.

source [file join $root scripts fingers.tcl]
lassign $isolbox length width
fingers::netlist vco_core layout/vco_core.tcl \
    [list [format "XD1 PW VDD VSS isolbox l=%.2fu w=%.2fu" $length $width]]
puts "layout: build/layout/vco_core.gds and vco_core.spice, isolbox\
    l=[format %.2f [lindex $isolbox 0]]u w=[format %.2f [lindex $isolbox 1]]u"
quit -noprompt
