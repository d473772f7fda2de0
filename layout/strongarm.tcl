# ------------------------------------------------------------------------------
# strongarm.tcl  Magic layout of the StrongARM comparator
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ sizes
# One drawn device of the kit's generator: finger count, finger width and
# length in um. The schematic's w is nf times w here, and M10 and M11 are
# two pair halves each (ng 4 in all).

set size {
    pair      {type pmos  nf 2  w 2    l 0.5 }
    pairdummy {type pmos  nf 1  w 2    l 0.5 }
    tail      {type pmos  nf 2  w 2    l 0.26}
    latchp    {type pmos  nf 1  w 2    l 0.26}
    latchn    {type nmos  nf 1  w 2    l 0.26}
    reset     {type nmos  nf 1  w 0.5  l 0.13}
    gatep     {type pmos  nf 1  w 1    l 0.13}
    gaten     {type nmos  nf 1  w 0.5  l 0.13}
    nand      {type nmos  nf 1  w 1    l 0.13}
    driverp   {type pmos  nf 2  w 2    l 0.13}
    drivern   {type nmos  nf 1  w 2    l 0.13}
}

# pair      M10, M11: half of 8 um, 4 um2 a device for 1.1 mV sigma
# pairdummy one finger at each end of the quad rows
# tail      M9: 4 um, 1.7 ns decision at 1 mV
# latchp    M12, M13 and their dummies: 0.52 um2 latch devices
# latchn    M14, M15 and their dummies
# reset     M16 to M19 and their dummies: minimum, outputs rest low
# gatep     M1, M2, M5 and the PMOS of every inverter and NOR
# gaten     M6 and the NMOS of every inverter and NOR: minimum
# nand      M3, M4: stacked, twice the inverter width
# driverp   M7: 4 um, drives the tail and four resets
# drivern   M8: 2 um

# ------------------------------------------------------------------ rows
# Rows from top to bottom. sd and gate give the side on which the
# source/drain and gate leads leave the row. Each device lists its
# column nets from left to right, its gate net and the fingers whose gate
# is led out; a dummy ties every terminal to its ring. Supply columns at
# the ends of a device are tied to the ring on Metal1.
#
# The input pair is a cross-quad: A is M10 (INP, P1), B is M11 (INN, P2),
# A B over B A. The latch pairs and the resets are mirrored about x = 0,
# left for the P1/LN half and right for the P2/LP half, with the tail on
# the axis.

set rows {
    A {sd down gate up devices {
        {DA1  pairdummy}
        {M10a pair    {X P1 X}     INP {1}}
        {M11a pair    {X P2 X}     INN {0}}
        {DA2  pairdummy}
    }}
    B {sd up gate down devices {
        {DB1  pairdummy}
        {M11b pair    {X P2 X}     INN {1}}
        {M10b pair    {X P1 X}     INP {0}}
        {DB2  pairdummy}
    }}
    C {sd up gate down devices {
        {DC1  latchp}
        {M12  latchp  {P1 LN}      LP  {0}}
        {M9   tail    {VDD X VDD}  RST {0 1}}
        {M13  latchp  {LP P2}      LN  {0}}
        {DC2  latchp}
    }}
    D {sd down gate up devices {
        {DD1  latchn}
        {M14  latchn  {VSS LN}     LP  {0}}
        {M15  latchn  {LP VSS}     LN  {0}}
        {DD2  latchn}
    }}
    E {sd up gate down devices {
        {DE1  reset}
        {M18  reset   {P1 VSS}     RST {0}}
        {M16  reset   {LN VSS}     RST {0}}
        {M17  reset   {VSS LP}     RST {0}}
        {M19  reset   {VSS P2}     RST {0}}
        {DE2  reset}
    }}
    F {sd down gate up devices {
        {M24  gatep   {LNB VDD}    LN  {0}}
        {M26  gatep   {CLR VDD}    LNB {0}}
        {M28  gatep   {VDD Q1}     CLR {0}}
        {M29  gatep   {Q1 Q}       QB  {0}}
        {M1   gatep   {CKN VDD}    CLK {0}}
        {M2   gatep   {VDD CKN}    EN  {0}}
        {M5   gatep   {CK VDD}     CKN {0}}
        {M7   driverp {VDD RST VDD} CK {0}}
        {M36  gatep   {VDD OUT}    QB  {0}}
        {M33  gatep   {QB Q2}      Q   {0}}
        {M32  gatep   {Q2 VDD}     SET {0}}
        {M22  gatep   {VDD SET}    LPB {0}}
        {M20  gatep   {VDD LPB}    LP  {0}}
    }}
    G {sd up gate down devices {
        {M25  gaten   {LNB VSS}    LN  {0}}
        {M27  gaten   {CLR VSS}    LNB {0}}
        {M30  gaten   {VSS Q}      CLR {0}}
        {M31  gaten   {Q VSS}      QB  {0}}
        {M3   nand    {CKN K1}     CLK {0}}
        {M4   nand    {K1 VSS}     EN  {0}}
        {M6   gaten   {CK VSS}     CKN {0}}
        {M8   drivern {RST VSS}    CK  {0}}
        {M37  gaten   {VSS OUT}    QB  {0}}
        {M35  gaten   {VSS QB}     Q   {0}}
        {M34  gaten   {QB VSS}     SET {0}}
        {M23  gaten   {VSS SET}    LPB {0}}
        {M21  gaten   {VSS LPB}    LP  {0}}
    }}
}

# ------------------------------------------------------------------ channels
# Metal3 tracks between the rows, by level (0 is the top one, 0.5 um
# apart). NET:a takes the leads from the row above, NET:b those from the
# row below, NET both. Where leads of the two rows face each other closer
# than the Metal2 pitch, their tracks are kept apart so that the leads
# never overlap: the ab drains, and the fg drains, whose columns sit
# 0.255 um apart.

set plan {
    top    {INN 0  INP 1}
    ab     {P1:a 0  P2:a 0  P1:b 1.1  P2:b 1.1  X 2.1}
    bc     {INN 0  INP 0  LN 1  X 1  LP 1  P1 2  P2 2}
    cd     {RST 0  LP 1  LN 1}
    de     {LN 0  LP 0  P1 1  P2 1}
    ef     {RST 0  LN 1  CKN 1  CK 1  LP 1  LNB 2  CLR 2  CLK 2  EN 2
            SET 2  LPB 2  Q 3  QB 4}
    fg     {LNB:a 0  CLR:a 0  Q1 0  CKN:a 0  CK:a 0  OUT:a 0  Q2 0  SET:a 0
            LPB:a 0  Q:a 1  RST:a 1  QB:a 1
            LNB:b 2.2  CLR:b 2.2  Q:b 2.2  CKN:b 2.2  CK:b 2.2  OUT:b 2.2
            QB:b 2.2  SET:b 2.2  LPB:b 2.2  K1 3.2  RST:b 3.2}
    bottom {LN 0  CKN 0  CK 0  LP 0  LNB 1  CLR 1  CLK 1  EN 1  SET 1  LPB 1
            Q 2  QB 3}
}
set order {top A ab B bc C cd D de E ef F fg G bottom}

# Metal4 risers that join the tracks of a net, by x in um. INN, INP, LN
# and LP rise outside the core's rows, the others over the devices. A
# track lands on every riser of its net, or on those given in landing.
#
# The cross-quad sends P1 and P2, and the latch's cross-coupling sends LP
# and LN, to both halves of the block. So that each pair sees the same
# wiring, every track of the core is mirrored about x = 0 and the two
# nets cross only on Metal5 over a row (see crossing): the lower quad
# drains go out to risers on their own side, and so do the latch gates.

set risers {
    INN -5.2   INP 5.2   P1 -2.4   P2 2.4   LN -7.6   LP 7.6
    X {-0.3 0.3}   RST 0
    LNB -8.9   CLR -7.0   Q -5.4   CLK -3.2   CKN -2.4   EN -1.65
    CK 0.6   OUT 2.6   QB 5.4   SET 7.0   LPB 8.9
}
set landing {
    ab,P1:b 0.8   ab,P2:b -0.8   cd,LP -1.6   cd,LN 1.6
    de,LP {3.2 7.6}   de,LN {-7.6 -3.2}
}

# Metal5 joins: net, row, side of the row's centre line and the risers
# joined. Magic couples Metal5 lines up to 8 um apart, so the four joins
# are stacked P1, LN, LP, P2 from the top: turned half a turn about its
# centre the stack maps onto itself with P1 and P2, and LN and LP,
# exchanged.
set joins {
    P1 C  1 {-2.4 0.8}
    LN C -1 {-3.2 1.6}
    LP D  1 {-1.6 3.2}
    P2 D -1 {-0.8 2.4}
}

set pitch 0.5
set clear 0.4
set edge  11.5

# schematic port order
set ports {VDD VSS INP INN CLK EN OUT}

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout strongarm]
file mkdir $outdir
cd $outdir
file delete -force {*}[glob -nocomplain *.mag *.ext *.gds *.spice]

drc off
load strongarm -force
units microns
snap internal
box 0 0 0 0

# ------------------------------------------------------------------ drawing

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# one cut of 0.19 um, drawn 0.2 um square
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tag {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ------------------------------------------------------------------ devices

proc geometry {kind} {
    global size
    set entry [dict get $size $kind]
    dict set entry pitch [expr {[dict get $entry l] + 0.38}]
    dict set entry span [expr {[dict get $entry nf] * [dict get $entry pitch] + 1.02}]
    dict set entry height [expr {[dict get $entry w] + 1.18}]
    return $entry
}

# a device of the kit's generator with its tap ring, centred on cx cy and
# half as tall as given; the generator draws Metal1 only, and every via
# is placed here
proc device {name kind cx cy half} {
    set dev [geometry $kind]
    dict set dev half $half
    set params [sg13g2::sg13_lv_[dict get $dev type]_defaults]
    foreach key {nf w l} {
        dict set params $key [dict get $dev $key]
    }
    dict set params guard 1
    dict set params conn_gates 1
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    dict set params doports 0
    dict set params set_y_to_guard [expr {$half - [dict get $dev w] / 2.0 - 0.37}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_[dict get $dev type] $name {*}$params
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    dict set dev cx $cx
    dict set dev cy $cy
    # Without its vias the generator leaves 0.04 um2 of Metal1 on a single
    # gate contact, under the 0.09 um2 of M1.d, so both get a pad.
    if {[dict get $dev nf] == 1} {
        foreach side {-1 1} {
            set g [gatey $dev $side]
            rect metal1 [expr {$cx - 0.225}] [expr {$g - 0.105}] [expr {$cx + 0.225}] [expr {$g + 0.105}]
        }
    }
    return $dev
}

# x of source/drain column k and of the gate of finger j
proc column {dev k} {
    dict with dev {
        return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
}

proc finger {dev j} {
    dict with dev {
        return [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
    }
}

# ring centre lines: side -1 left or bottom, 1 right or top
proc ringx {dev side} {
    dict with dev {
        return [expr {$cx + $side * ($nf * $pitch / 2.0 + 0.51)}]
    }
}

proc ringy {dev side} {
    dict with dev {
        return [expr {$cy + $side * $half}]
    }
}

# end of the source/drain stripes and centre of the gate contacts
proc stripe {dev side} {
    dict with dev {
        return [expr {$cy + $side * ($w / 2.0 - 0.07)}]
    }
}

proc gatey {dev side} {
    dict with dev {
        return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    }
}

# Metal1 from an end column to the ring
proc tie {dev k} {
    set side [expr {$k == 0 ? -1 : 1}]
    set cy [dict get $dev cy]
    rect metal1 [ringx $dev $side] [expr {$cy - 0.1}] [column $dev $k] [expr {$cy + 0.1}]
}

proc dummy {dev} {
    set nf [dict get $dev nf]
    tie $dev 0
    tie $dev $nf
    for {set j 0} {$j < $nf} {incr j} {
        set x [finger $dev $j]
        rect metal1 [expr {$x - 0.1}] [gatey $dev 1] [expr {$x + 0.1}] [ringy $dev 1]
    }
}

# Metal2 lead from source/drain column k to a track at y, with via1 at the
# stripe end on that side and via2 on the track
proc drainlead {dev k y} {
    set x [column $dev $k]
    set side [expr {$y < [dict get $dev cy] ? -1 : 1}]
    set end [stripe $dev $side]
    set v [expr {$end - $side * 0.145}]
    cut via1 $x $v
    vline metal2 $x [expr {$v - $side * 0.15}] [expr {$y + $side * 0.16}]
    cut via2 $x $y
    return $x
}

# Metal2 lead from the gate contact of finger j. On a narrow single
# finger the lead is moved 50 nm towards the tied column, away from the
# drain lead on the other side of the row.
proc gatelead {dev j y shift {via 1}} {
    set x [expr {[finger $dev $j] + $shift}]
    set side [expr {$y < [dict get $dev cy] ? -1 : 1}]
    set g [gatey $dev $side]
    rect metal1 [expr {$x - 0.15}] [expr {$g - 0.105}] [expr {$x + 0.15}] [expr {$g + 0.105}]
    cut via1 $x $g
    vline metal2 $x [expr {$g - $side * 0.15}] [expr {$y + $side * 0.16}]
    if {$via} { cut via2 $x $y }
    return $x
}

# supply tap on a ring's side at y, stacked to the rail
proc tap {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
    vline metal2 $x [expr {$y - 0.4}] [expr {$y + 0.4}]
    cut via2 $x $y
}

proc supply {net} {
    return [expr {$net eq "VDD" || $net eq "VSS"}]
}

# ------------------------------------------------------------------ floorplan
# Rows and channels from the top down. Each row is centred on x = 0 with
# its rings abutted; a channel's level 0 lies 0.4 um below the ring line
# above it, and the next row's ring line 0.4 um below its last level.
# Every ring of a row takes the height of its tallest device: abutted
# rings of unequal height leave Magic cutting their shared contact bar
# into pieces that break the ContBar rules.

set cursor 0.0
foreach item $order {
    if {[dict exists $plan $item]} {
        set levels [dict values [dict get $plan $item]]
        set top($item) $cursor
        set cursor [expr {$cursor - [tcl::mathfunc::max {*}$levels] * $pitch - $clear}]
        continue
    }
    set entries [dict get $rows $item devices]
    set width 0.0
    set tallest 0.0
    foreach entry $entries {
        set g [geometry [lindex $entry 1]]
        set width [expr {$width + [dict get $g span]}]
        set tallest [expr {max($tallest, [dict get $g height])}]
    }
    set cy [expr {$cursor - $tallest / 2.0}]
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach entry $entries {
        lassign $entry name kind
        set g [geometry $kind]
        set cx [expr {$x + [dict get $g span] / 2.0}]
        set x [expr {$x + [dict get $g span]}]
        set dev($name) [device $name $kind $cx $cy [expr {$tallest / 2.0}]]
        lappend placed $name
    }
    set members($item) $placed
    set rowwidth($item) $width
    set cursor [expr {$cursor - $tallest - $clear}]
}

proc level {channel key} {
    global plan top pitch
    return [expr {$top($channel) - [dict get $plan $channel $key] * $pitch}]
}

# ------------------------------------------------------------------ ties and supply rails
# Each ring side carries a tap to the row's Metal3 rail on its centre line,
# so that the rows stay symmetric about that line. Every rail spans
# the block, so that it crosses the risers of both halves alike, and meets
# its supply riser at the edge: VDD on the left, VSS on the right.

foreach item [dict keys $rows] {
    set first $dev([lindex $members($item) 0])
    set type [dict get $first type]
    set y [dict get $first cy]
    foreach entry [dict get $rows $item devices] {
        set name [lindex $entry 0]
        set d $dev($name)
        if {[llength $entry] == 2} {
            dummy $d
        } else {
            set nets [lindex $entry 2]
            if {[supply [lindex $nets 0]]} { tie $d 0 }
            if {[supply [lindex $nets end]]} { tie $d [dict get $d nf] }
        }
        tap [ringx $d -1] $y
        tap [ringx $d 1] $y
    }
    set rail($item) $y
    set width [expr {[lsearch -exact $joins $item] < 0 ? 0.3 : 0.9}]
    hline metal3 [expr {-$edge}] $edge $rail($item) $width
}

# ------------------------------------------------------------------ leads
# Every lead ends on its channel's track. The latch's cross-coupled gates
# get their via2 by hand further down.

set bare {M12 M13 M14 M15}

foreach item [dict keys $rows] {
    set index [lsearch $order $item]
    set above [lindex $order [expr {$index - 1}]]
    set below [lindex $order [expr {$index + 1}]]
    foreach entry [dict get $rows $item devices] {
        if {[llength $entry] == 2} { continue }
        lassign $entry name kind nets gate fingers
        set d $dev($name)
        foreach which {sd gate} {
            set channel [expr {[dict get $rows $item $which] eq "up" ? $above : $below}]
            set suffix [expr {$channel eq $above ? ":b" : ":a"}]
            if {$which eq "sd"} {
                set leads {}
                set k 0
                foreach net $nets {
                    if {![supply $net]} { lappend leads [list $net $k] }
                    incr k
                }
            } else {
                set leads [lmap j $fingers { list $gate $j }]
            }
            foreach lead $leads {
                lassign $lead net k
                set key $net$suffix
                if {![dict exists $plan $channel $key]} { set key $net }
                set y [level $channel $key]
                if {$which eq "sd"} {
                    set x [drainlead $d $k $y]
                } else {
                    set shift 0.0
                    if {[dict get $d nf] == 1 && [dict get $d w] < 0.8} {
                        if {[supply [lindex $nets 1]]} { set shift 0.05 }
                        if {[supply [lindex $nets 0]]} { set shift -0.05 }
                    }
                    set x [gatelead $d $k $y $shift [expr {[lsearch $bare $name] < 0}]]
                }
                lappend reach($channel,$key) $x
            }
        }
    }
}

# ------------------------------------------------------------------ tracks
# A track spans its leads and its net's risers, with 0.16 um beyond the
# last via and at least 0.8 um in all. Tracks that share a level must
# stay 0.21 um apart.

foreach channel [dict keys $plan] {
    set spans {}
    dict for {key value} [dict get $plan $channel] {
        set net [lindex [split $key :] 0]
        set xs [expr {[info exists reach($channel,$key)] ? $reach($channel,$key) : {}}]
        set posts {}
        if {[dict exists $landing $channel,$key]} {
            set posts [dict get $landing $channel,$key]
        } elseif {[dict exists $risers $net]} {
            set posts [dict get $risers $net]
        }
        lappend xs {*}$posts
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {$x2 - $x1 < 0.8} {
            set mid [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$mid - 0.4}]
            set x2 [expr {$mid + 0.4}]
        }
        set y [level $channel $key]
        foreach span $spans {
            lassign $span other y0 a b
            if {abs($y0 - $y) < 0.4 && $x1 < $b + 0.21 && $a < $x2 + 0.21} {
                error "tracks $key and $other overlap in channel $channel"
            }
        }
        lappend spans [list $key $y $x1 $x2]
        hline metal3 $x1 $x2 $y
        foreach x $posts {
            cut via3 $x $y
            lappend ends($net,$x) $y
        }
        if {![info exists track($net)]} {
            set track($net) [list $x1 $y]
        }
    }
}

# ------------------------------------------------------------------ crossing
# The Metal5 joins lie 0.45 um either side of their row's centre line,
# over a rail widened to 0.9 um and clear of the row's leads. Every riser
# of a join runs the height of the stack, so that all four cross alike.

set stack {}
foreach {net item side xs} $joins {
    set y [expr {$rail($item) + $side * 0.45}]
    hline metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y
    foreach x $xs {
        cut via4 $x $y
    }
    lappend stack $y
}
foreach {net item side xs} $joins {
    foreach x $xs {
        lappend ends($net,$x) {*}$stack
    }
}

# RST falls as the latch starts to decide. Its riser would pass under the
# two lower joins only, so it is carried up past the upper two as well.
lappend ends(RST,[dict get $risers RST]) {*}$stack

# ------------------------------------------------------------------ risers

foreach name [array names ends] {
    lassign [split $name ,] net x
    set ys $ends($name)
    vline metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}

# ------------------------------------------------------------------ cross-coupling
# The latch gates reach the cd tracks: M12 and M14 take LP, M13 and M15
# take LN.

cut via2 [finger $dev(M12) 0] [level cd LP]
cut via2 [finger $dev(M14) 0] [level cd LP]
cut via2 [finger $dev(M13) 0] [level cd LN]
cut via2 [finger $dev(M15) 0] [level cd LN]

# ------------------------------------------------------------------ wells
# One NWell over the core's PMOS rows and their channels, and one over
# the logic's PMOS row, so that no gap between wells is left.

proc wellbox {names} {
    global dev
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach name $names {
        set d $dev($name)
        set x1 [expr {min($x1, [ringx $d -1])}]
        set x2 [expr {max($x2, [ringx $d 1])}]
        set y1 [expr {min($y1, [ringy $d -1])}]
        set y2 [expr {max($y2, [ringy $d 1])}]
    }
    rect nwell [expr {$x1 - 0.46}] [expr {$y1 - 0.46}] [expr {$x2 + 0.46}] [expr {$y2 + 0.46}]
}

wellbox [concat $members(A) $members(B) $members(C)]
wellbox $members(F)

# ------------------------------------------------------------------ supply risers

set vddtop [expr {$rail(A) + 0.3}]
set vddlow [expr {$rail(F) - 0.3}]
set vsstop [expr {$rail(D) + 0.3}]
set vsslow [expr {$rail(G) - 0.3}]
vline metal4 [expr {-$edge + 0.3}] $vddlow $vddtop 0.6
vline metal4 [expr {$edge - 0.3}] $vsslow $vsstop 0.6
foreach item [dict keys $rows] {
    set type [dict get $dev([lindex $members($item) 0]) type]
    set x [expr {$type eq "pmos" ? -$edge + 0.3 : $edge - 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$rail($item) - 0.1}] [expr {$x + 0.2}] [expr {$rail($item) + 0.1}]
}

# ------------------------------------------------------------------ labels
# Ports in the order of the schematic's subcircuit, then every inner net
# by its schematic name on its first track.

tag VDD metal4 [expr {-$edge}] $vddlow [expr {-$edge + 0.6}] [expr {$vddlow + 0.6}] 1
tag VSS metal4 [expr {$edge - 0.6}] $vsslow $edge [expr {$vsslow + 0.6}] 2
foreach net [lsort [array names track]] {
    lassign $track($net) x y
    set index [lsearch $ports $net]
    tag $net metal3 $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}] \
        [expr {$index + 1}]
}

# ------------------------------------------------------------------ output

select top cell
lassign [box values] bx1 by1 bx2 by2
writeall force
gds write ../strongarm.gds

# ------------------------------------------------------------------ extraction

source [file join $root scripts fingers.tcl]
fingers::netlist strongarm layout/strongarm.tcl
puts [format "layout: build/layout/strongarm.gds and strongarm.spice, %.2f x %.2f um" \
    [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
quit -noprompt
