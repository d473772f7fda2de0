# ------------------------------------------------------------------------------
# peak_detector.tcl  Magic layout of the amplitude detector
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ sizes
# coupling   C1, C2: 59 fF, k near 0.89 against the base load
# hold       C3, C4: 38 fF, about 2 ns with R6 and R7
# upper      R1: 25 equal units in parallel
# lower      R2: 3 equal units, tap at 0.893 VTH
# bias       R3, R4, R5: 21 kohm, far above the 220 ohm of C1
# sink       R6, R7: 42 kohm, 2 ns with the hold caps
# follower   Q1, Q2, Q3: smallest emitter (Nx 1), least base load
# The npn generator's GDS fails the kit's deck, so the followers are the
# kit's own npn13G2 cell from sg13g2_pr.gds, which has one emitter.

set size {
    coupling  {w 6.2  l 6.2}
    hold      {w 5.0  l 5.0}
    upper     {w 0.5  l 100  units 25}
    lower     {w 0.5  l 100  units 3}
    bias      {w 0.5  l 40}
    sink      {w 0.5  l 80}
    follower  {cell npn13G2}
}

# ------------------------------------------------------------------ plan
# The divider is one row of 31 rppd strips at the generator's 0.98 um
# pitch: 28 units, a dummy at each end and one at the centre. With two odd
# unit counts no arrangement is mirror-symmetric, so R2's three units sit
# at offsets -12, +5 and +7 from the centre dummy. That gives R1 and R2
# the same centroid and the same mean squared offset (72.7 against 72.5
# pitches squared), so linear and quadratic gradients leave the ratio.
#
# The rest of the block is mirrored about x = centre: the coupling caps on
# top, the followers under them with the replica between, and under the
# followers the bias resistors (R3 R5 R4 with dummies) flanked by the sink
# resistors (R6 left, R7 right), with the hold caps below the bias row.
# Routes run on Metal2 to Metal4, and TP and TN arrive on TopMetal1. VTH
# and TAP reach the bias row from the divider's ends through Metal4 trunks,
# one in the channel beside the divider and one on the axis between the
# hold caps.
#
# Positions are in um: the divider's centre, the block's axis, the centre
# rows of the caps and arrays, and the lines of the base, VTH and
# substrate routes. Divider sites are offsets from its centre strip.

set plan {
    pitch     0.98
    centre    43.23
    divider   {15.69 51.17}
    upper     {-14 -13 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 1 2 3 4 6 8 9 10 11 12 13 14}
    lower     {-12 5 7}
    dummies   {-15 0 15}
    coupling  98.64
    follower  90.16
    spacing   6.7
    bias      65.3
    sink      45.3
    sinkx     5.32
    hold      38.5
    holdx     3.84
    bline     86.65
    channel   31.9
    vthline   43.6
    islandx   0.41
    straps    {20.0 60.0}
}

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout peak_detector]
file mkdir $outdir
cd $outdir
file delete -force {*}[glob -nocomplain *.mag *.ext *.gds *.spice]

drc off
load peak_detector -force
units microns
snap internal
box 0 0 0 0

# ------------------------------------------------------------------ drawing

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# square of side a centred on x y
proc square {layer x y a} {
    rect $layer [expr {$x - $a / 2.0}] [expr {$y - $a / 2.0}] \
        [expr {$x + $a / 2.0}] [expr {$y + $a / 2.0}]
}

proc named {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# move the selected cell so that its bounding box is centred on cx cy
proc centre {name cx cy} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

# rppd strips of the generator, nx in one guard ring; bar contacts are off
# because the deck wants 0.05 um more Metal1 around them (CntB.h1). The
# generator's Metal2 pads on the heads are short of the least Metal2 area
# (M2.d), so each is widened to 0.4 um.
proc resistors {name kind nx cx cy} {
    global size
    set params [sg13g2::rppd_defaults]
    dict set params w [dict get $size $kind w]
    dict set params l [dict get $size $kind l]
    dict set params nx $nx
    dict set params bar 0
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name {*}$params
    centre $name $cx $cy
    set array [dict create cx $cx cy $cy nx $nx l [dict get $size $kind l]]
    for {set k 0} {$k < $nx} {incr k} {
        foreach side {-1 1} {
            square metal2 [strip $array $k] [head $array $side] 0.4
        }
    }
    return $array
}

proc capacitor {name kind cx cy} {
    global size
    set params [sg13g2::cap_cmim_defaults]
    dict set params w [dict get $size $kind w]
    dict set params l [dict get $size $kind l]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$params
    centre $name $cx $cy
}

# x of strip k of an array (k = 0 at the left)
proc strip {array k} {
    global plan
    dict with array {
        return [expr {$cx + ($k - ($nx - 1) / 2.0) * [dict get $plan pitch]}]
    }
}

# centre y of the head contact at the top (side 1) or bottom (side -1)
proc head {array side} {
    dict with array {
        return [expr {$cy + $side * ($l / 2.0 + 0.24)}]
    }
}

# Metal1 bar from a head to the guard ring beyond it
proc ground {array k side} {
    set x [strip $array $k]
    set y [head $array $side]
    set ring [expr {[dict get $array cy] + $side * ([dict get $array l] / 2.0 + 1.07)}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - $side * 0.145}] [expr {$x + 0.23}] $ring
}

# via2 from a head's Metal2 pad to Metal3 above it
proc lift {array k side} {
    square via2 [strip $array $k] [head $array $side] 0.2
}

# x of the guard ring's Metal1 centre line on one side (-1 left, 1 right)
proc ringx {array side} {
    global plan
    dict with array {
        return [expr {$cx + $side * (($nx - 1) / 2.0 * [dict get $plan pitch] + 0.25 + 0.56)}]
    }
}

# stacked vias from Metal1 up to Metal5 at x y
proc stack {x y} {
    square metal1 $x $y 0.4
    foreach cut {via1 via2 via3 via4} {
        square $cut $x $y 0.3
    }
    foreach layer {metal2 metal3 metal4 metal5} {
        square $layer $x $y 0.4
    }
}

# Metal1 and contacts along the substrate ring of a kit npn13G2 at x y,
# since the kit's cell leaves its ring without contacts. Magic reports
# these strips as PSD disagreements between parent and read-only child
# (one feedback entry a strip in the log); the GDS holds the union, which
# the kit's deck passes.
proc substrate {x y} {
    rect psubdiffcont [expr {$x - 3.05}] [expr {$y - 3.03}] [expr {$x + 3.05}] [expr {$y - 2.73}]
    rect psubdiffcont [expr {$x - 3.05}] [expr {$y + 3.18}] [expr {$x + 3.05}] [expr {$y + 3.48}]
    rect psubdiffcont [expr {$x - 3.05}] [expr {$y - 3.03}] [expr {$x - 2.75}] [expr {$y + 3.48}]
    rect psubdiffcont [expr {$x + 2.75}] [expr {$y - 3.03}] [expr {$x + 3.05}] [expr {$y + 3.48}]
}

foreach kind {upper lower} {
    if {[llength [dict get $plan $kind]] != [dict get $size $kind units]} {
        error "plan: the $kind divider sites do not match its unit count"
    }
}

set xc     [dict get $plan centre]
set yq     [dict get $plan follower]
set dq     [dict get $plan spacing]
set yb     [dict get $plan bline]
set chan   [dict get $plan channel]

# ------------------------------------------------------------------ divider
# R1 runs from VTH (top) to TAP (bottom), R2 from VSS (top) to TAP.

lassign [dict get $plan divider] dx dy
set sites 0
foreach kind {upper lower dummies} {
    incr sites [llength [dict get $plan $kind]]
}
set middle [expr {($sites - 1) / 2}]
set divider [resistors divider upper $sites $dx $dy]
set ytop [head $divider 1]
set ybot [head $divider -1]
foreach offset [dict get $plan upper] {
    lift $divider [expr {$middle + $offset}] 1
    lift $divider [expr {$middle + $offset}] -1
}
foreach offset [dict get $plan lower] {
    ground $divider [expr {$middle + $offset}] 1
    lift $divider [expr {$middle + $offset}] -1
}
foreach offset [dict get $plan dummies] {
    ground $divider [expr {$middle + $offset}] 1
    ground $divider [expr {$middle + $offset}] -1
}
hline metal3 [expr {[strip $divider 1] - 0.2}] [expr {$chan + 0.2}] $ytop
hline metal3 [expr {[strip $divider 1] - 0.2}] [expr {$xc + 0.2}] $ybot

# ------------------------------------------------------------------ bias and sink resistors
# Bias row: dummy, R3, R5, R4, dummy. R3 and R4 run from B1 and B2 at the
# top to TAP, R5 from B3 to VTH. Each sink row is dummy, R6 or R7, dummy,
# from DET or REF at the top to VSS.

set bias [resistors bias bias 5 $xc [dict get $plan bias]]
set sinkx [dict get $plan sinkx]
set left  [resistors sinkleft sink 3 [expr {$xc - $sinkx}] [dict get $plan sink]]
set right [resistors sinkright sink 3 [expr {$xc + $sinkx}] [dict get $plan sink]]

foreach k {0 4} {
    ground $bias $k 1
    ground $bias $k -1
}
foreach array [list $left $right] {
    foreach k {0 2} {
        ground $array $k 1
        ground $array $k -1
    }
    ground $array 1 -1
}

# TAP along the bottom heads of R3 and R4, down the axis to the divider
set ytap [head $bias -1]
lift $bias 1 -1
lift $bias 3 -1
hline metal3 [expr {[strip $bias 1] - 0.2}] [expr {[strip $bias 3] + 0.2}] $ytap
square via3 $xc $ytap 0.3
vline metal4 $xc [expr {$ybot - 0.2}] [expr {$ytap + 0.2}]
square via3 $xc $ybot 0.3

# VTH from R5's bottom head along the channel to the divider's top bus
set yvth [dict get $plan vthline]
vline metal2 $xc [expr {$yvth - 0.2}] $ytap 0.36
square via2 $xc $yvth 0.2
hline metal3 [expr {$chan - 0.2}] [expr {$xc + 0.2}] $yvth
square via3 $chan $yvth 0.3
vline metal4 $chan [expr {$yvth - 0.2}] [expr {$ytop + 0.2}]
square via3 $chan $ytop 0.3

# ------------------------------------------------------------------ followers
# Q1 left, Q3 (replica) centre, Q2 right. About its emitter centre the
# kit's cell has the emitter pad on Metal2 (x within 0.925, y -0.785 to
# 0.77), the base bar on Metal1 (y -1.26 to -1.02) and the collector bar
# on Metal1 (y 1.01 to 1.25), inside a substrate ring of Activ 0.5 um wide
# (outer edges x 3.15, y -3.13 and 3.58).

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load peak_detector
set followers [list [expr {$xc - $dq}] $xc [expr {$xc + $dq}]]
foreach x $followers {
    box $x $yq $x $yq
    getcell [dict get $size follower cell] child 0 0 parent $x $yq
    substrate $x $yq
}

# neighbouring substrate rings joined on Metal1
foreach x [list [expr {$xc - $dq / 2.0}] [expr {$xc + $dq / 2.0}]] {
    hline metal1 [expr {$x - 0.6}] [expr {$x + 0.6}] $yq 0.4
}

# collectors to the VDD line above the row
foreach x $followers {
    rect via1 [expr {$x - 0.7}] [expr {$yq + 1.03}] [expr {$x + 0.7}] [expr {$yq + 1.23}]
    rect metal2 [expr {$x - 0.8}] [expr {$yq + 1.015}] [expr {$x + 0.8}] [expr {$yq + 3.76}]
    rect via2 [expr {$x - 0.7}] [expr {$yq + 3.26}] [expr {$x + 0.7}] [expr {$yq + 3.66}]
}
hline metal3 [expr {$xc - $dq - 0.9}] [expr {$xc + $dq + 0.9}] [expr {$yq + 3.46}] 0.6

# bases: a Metal2 pad on each base bar
foreach x $followers {
    rect via1 [expr {$x - 0.7}] [expr {$yq - 1.245}] [expr {$x + 0.7}] [expr {$yq - 1.045}]
    rect metal2 [expr {$x - 0.75}] [expr {$yq - 1.26}] [expr {$x + 0.75}] [expr {$yq - 1.03}]
}

# ------------------------------------------------------------------ base nets
# B1 and B2 leave the bias row's top heads on Metal2 under the follower
# row, climb the follower's base, and rise on Metal4 at the outer side to
# a Metal5 tab of the coupling cap's bottom plate.

set reach [expr {$dq + 2.2}]
set ybias [head $bias 1]
foreach side {-1 1} k {1 3} {
    set xr [strip $bias $k]
    set xq [expr {$xc + $side * $dq}]
    set xo [expr {$xc + $side * $reach}]
    vline metal2 $xr [expr {$ybias - 0.185}] [expr {$yb + 0.2}] 0.36
    hline metal2 $xr [expr {$xo + $side * 0.3}] $yb
    vline metal2 $xq [expr {$yb - 0.2}] [expr {$yq - 1.1}]
    square via2 $xo $yb 0.2
    square metal3 $xo $yb 0.4
    square via3 $xo $yb 0.3
}
vline metal2 $xc [expr {$ybias - 0.185}] [expr {$yq - 1.1}] 0.36

# ------------------------------------------------------------------ coupling caps
# Top plate on TP or TN, which leave on TopMetal1 at the top edge.

set ycap [dict get $plan coupling]
capacitor c1 coupling [expr {$xc - $dq}] $ycap
capacitor c2 coupling [expr {$xc + $dq}] $ycap
set plate [expr {$ycap - [dict get $size coupling w] / 2.0 - 0.6}]
foreach side {-1 1} {
    set xo [expr {$xc + $side * $reach}]
    vline metal4 $xo [expr {$yb - 0.2}] [expr {$plate - 0.5}]
    rect metal5 [expr {$xo - 0.4}] [expr {$plate - 1.0}] [expr {$xo + 0.4}] [expr {$plate + 0.2}]
    square via4 $xo [expr {$plate - 0.7}] 0.3
}
set captop [expr {$ycap + [dict get $size coupling w] / 2.0 - 0.2}]
set edge   [expr {$ycap + [dict get $size coupling w] / 2.0 + 0.9}]

# ------------------------------------------------------------------ emitters
# DET joins the followers' emitters on Metal4 over the row and drops to
# R6's top head; REF leaves the replica on Metal3 below it and drops to R7.

foreach x [list [expr {$xc - $dq}] [expr {$xc + $dq}]] {
    rect via2 [expr {$x - 0.3}] [expr {$yq + 0.05}] [expr {$x + 0.3}] [expr {$yq + 0.45}]
    rect metal3 [expr {$x - 0.45}] [expr {$yq - 0.05}] [expr {$x + 0.45}] [expr {$yq + 0.55}]
    rect via3 [expr {$x - 0.3}] [expr {$yq + 0.05}] [expr {$x + 0.3}] [expr {$yq + 0.45}]
}
rect metal4 [expr {$xc - $dq - 0.45}] [expr {$yq - 0.05}] [expr {$xc + $dq + 0.45}] [expr {$yq + 0.55}]
rect via2 [expr {$xc - 0.3}] [expr {$yq - 0.6}] [expr {$xc + 0.3}] [expr {$yq - 0.3}]
hline metal3 [expr {$xc - 0.45}] [expr {$xc + $sinkx + 0.2}] [expr {$yq - 0.45}]

set ysink [head $left 1]
set xdet [expr {$xc - $sinkx}]
set xref [expr {$xc + $sinkx}]
lift $left 1 1
lift $right 1 1
square metal3 $xdet $ysink 0.4
square via3 $xdet $ysink 0.3
vline metal4 $xdet [expr {$ysink - 0.2}] [expr {$yq + 0.55}]
square via3 $xref $ysink 0.3
vline metal3 $xref [expr {$ysink - 0.2}] [expr {$yq - 0.25}]

# ------------------------------------------------------------------ hold caps
# Top plate on DET or REF through a TopMetal1 tab, TopVia1 and a Metal5
# island above each cap, where the Metal4 drop from the sink head lands.
# The bottom plates go down a via stack to the sink rows' guard rings.

set yhold [dict get $plan hold]
set holdx [dict get $plan holdx]
capacitor c3 hold [expr {$xc - $holdx}] $yhold
capacitor c4 hold [expr {$xc + $holdx}] $yhold
set half [expr {[dict get $size hold w] / 2.0}]
set island [expr {$yhold + $half + 0.6 + 0.3}]
set wide [dict get $plan islandx]
foreach x [list $xdet $xref] array [list $left $right] side {1 -1} {
    vline metal4 $x [expr {$island + 0.05}] [expr {$ysink + 0.2}]
    rect metal5 [expr {$x - $wide}] $island [expr {$x + $wide}] [expr {$island + 1.4}]
    square via4 $x [expr {$island + 0.25}] 0.3
    square via5 $x [expr {$island + 1.01}] 0.62
    rect metal6 [expr {$x - 0.82}] [expr {$yhold + $half - 0.5}] [expr {$x + 0.82}] [expr {$island + 1.64}]
    set xs [ringx $array $side]
    set ys [expr {$yhold - $half - 1.1}]
    stack $xs $ys
    rect metal5 [expr {$xs - 0.2}] $ys [expr {$xs + 0.2}] [expr {$yhold - $half - 0.5}]
}

# ------------------------------------------------------------------ substrate ties
# Every guard ring and follower ring joined on Metal1.

lassign [dict get $plan straps] ydivider yrows
hline metal1 [expr {[ringx $divider 1] - 0.1}] [expr {[ringx $left -1] + 0.1}] $ydivider
foreach array [list $left $right] side {1 -1} {
    hline metal1 [expr {[ringx $array $side] - $side * 0.1}] \
        [expr {[ringx $bias [expr {-$side}]] + $side * 0.1}] $yrows
}
set ring [expr {[head $bias 1] + 0.75}]
foreach x [list [expr {$xc - 2.0}] [expr {$xc + 2.0}]] {
    vline metal1 $x [expr {$ring - 0.1}] [expr {$yq - 2.8}]
}

# ------------------------------------------------------------------ ports
# In the order of the schematic's subcircuit.

named VDD metal3 [expr {$xc - 0.6}] [expr {$yq + 3.16}] [expr {$xc + 0.6}] [expr {$yq + 3.76}] 1
set vssx [ringx $divider -1]
named VSS metal1 [expr {$vssx - 0.08}] [expr {$dy - 1.0}] [expr {$vssx + 0.08}] [expr {$dy + 1.0}] 2
foreach name {TP TN} side {-1 1} index {3 4} {
    set x [expr {$xc + $side * $dq}]
    named $name metal6 [expr {$x - 1.0}] [expr {$captop - 0.5}] [expr {$x + 1.0}] $edge $index
}
named VTH metal3 [expr {$chan - 0.2}] [expr {$ytop - 0.2}] [expr {$chan + 0.2}] [expr {$ytop + 0.2}] 5
set ymid [expr {($island + $ysink) / 2.0}]
named DET metal4 [expr {$xdet - 0.2}] [expr {$ymid - 0.5}] [expr {$xdet + 0.2}] [expr {$ymid + 0.5}] 6
named REF metal4 [expr {$xref - 0.2}] [expr {$ymid - 0.5}] [expr {$xref + 0.2}] [expr {$ymid + 0.5}] 7

# inner nets, named for probes
named TAP metal3 [expr {$xc - 0.2}] [expr {$ybot - 0.2}] [expr {$xc + 0.2}] [expr {$ybot + 0.2}]
named B1 metal2 [expr {$xc - $dq - 0.2}] [expr {$yb - 0.2}] [expr {$xc - $dq + 0.2}] [expr {$yb + 0.2}]
named B2 metal2 [expr {$xc + $dq - 0.2}] [expr {$yb - 0.2}] [expr {$xc + $dq + 0.2}] [expr {$yb + 0.2}]
named B3 metal2 [expr {$xc - 0.18}] [expr {$yb - 0.2}] [expr {$xc + 0.18}] [expr {$yb + 0.2}]

# ------------------------------------------------------------------ EXTBlock
# Magic writes rppd without EXTBlock (111/0), which the kit's deck and
# Magic's own GDS reader both need. It is written here as a small GDS, one
# rectangle over each resistor row (strips and heads with 0.2 um margin),
# and placed read-only, so it passes into the layout's GDS unchanged.

proc gdsrecord {type data} {
    return [binary format Sa* [expr {[string length $data] + 4}] $type]$data
}

proc gdstext {value} {
    if {[string length $value] % 2} { append value \0 }
    return $value
}

proc blocks {file boxes} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gdsrecord \x00\x02 [binary format S 600]]
    append data [gdsrecord \x01\x02 $stamp]
    append data [gdsrecord \x02\x06 [gdstext extblock]]
    # 1e-3 user units and 1e-9 m per database unit, as GDS reals
    append data [gdsrecord \x03\x05 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a51]]
    append data [gdsrecord \x05\x02 $stamp]
    append data [gdsrecord \x06\x06 [gdstext extblock]]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x1 y1 x2 y2
        append data [gdsrecord \x08\x00 {}]
        append data [gdsrecord \x0d\x02 [binary format S 111]]
        append data [gdsrecord \x0e\x02 [binary format S 0]]
        append data [gdsrecord \x10\x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gdsrecord \x11\x00 {}]
    }
    append data [gdsrecord \x07\x00 {}]
    append data [gdsrecord \x04\x00 {}]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
}

set boxes {}
foreach array [list $divider $bias $left $right] {
    dict with array {
        set x1 [expr {[strip $array 0] - 0.45}]
        set x2 [expr {[strip $array [expr {$nx - 1}]] + 0.45}]
        lappend boxes [list $x1 [expr {$cy - $l / 2.0 - 0.61}] $x2 [expr {$cy + $l / 2.0 + 0.61}]]
    }
}
blocks extblock.gds $boxes
gds read extblock.gds
load peak_detector
box 0 0 0 0
getcell extblock child 0 0 parent 0 0

# ------------------------------------------------------------------ output

# The divider's pSD starts at x = 0 and y = 0, and C2's bottom plate and
# the TopMetal1 ports end the block on the right and at the top.
select top cell
gds write ../peak_detector.gds
set width [expr {$xc + $dq + [dict get $size coupling w] / 2.0 + 0.6}]
puts [format "layout: build/layout/peak_detector.gds, %.2f x %.2f um" $width $edge]
quit -noprompt
