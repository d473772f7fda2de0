#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# isolbox.tcl  isolbox of the drawn core against its schematic
# ------------------------------------------------------------------------------
#
# The kit's KLayout deck finds the isolbox but leaves its NWell terminal on
# the nBuLay, which nothing joins to the ntap ring, and signoff's schematic
# reader has no isolbox device. This check stands in: the deck's extraction
# must hold exactly one isolbox with the schematic's area and perimeter, its
# well (S) on PW and its substrate (Bn) on VSS.

namespace eval isolbox {
    variable tolerance 0.005
}

# Join continuation lines of a SPICE file, drop comments.
proc isolbox::lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing to continue in $path"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc isolbox::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> value unit]} {
        error "'$text' is not a number"
    }
    if {![string is double -strict $value]} {
        error "'$text' is not a number"
    }
    set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
    return [expr {$value * $factor}]
}

# key=value pairs of a device line
proc isolbox::values {words} {
    set values {}
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set values [string tolower $key] [number $value]
        }
    }
    return $values
}

# l and w of the schematic's isolbox, in m
proc isolbox::schematic {path} {
    set found {}
    foreach line [lines $path] {
        set words [split [regsub -all {\s+} $line " "]]
        if {[string match {[Xx]*} [lindex $words 0]] && [string tolower [lindex $words 4]] eq "isolbox"} {
            lappend found [values [lrange $words 5 end]]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] isolbox instances, not one"
    }
    set values [lindex $found 0]
    foreach key {l w} {
        if {![dict exists $values $key]} {
            error "the isolbox of $path has no $key"
        }
    }
    return [list [dict get $values l] [dict get $values w]]
}

# Problems of the deck's isolbox against l and w; an empty list passes.
# A net of the deck may carry several names joined by |.
proc isolbox::problems {path length width} {
    variable tolerance
    set found {}
    foreach line [lines $path] {
        set words [split [regsub -all {\s+} $line " "]]
        if {[string match {[Dd]*} [lindex $words 0]] && [string tolower [lindex $words 4]] eq "isolbox"} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        return [list "[llength $found] isolbox devices extracted, not one"]
    }
    set words [lindex $found 0]
    set values [values [lrange $words 5 end]]
    set problems {}
    set area [expr {$length * $width * 1e12}]
    set perimeter [expr {2 * ($length + $width) * 1e6}]
    foreach {key want unit} [list a $area um2 p $perimeter um] {
        if {![dict exists $values $key]} {
            lappend problems "no $key"
            continue
        }
        set got [expr {[dict get $values $key] * ($key eq "a" ? 1e12 : 1e6)}]
        if {abs($got - $want) > $tolerance * $want} {
            lappend problems [format "%s = %.3f %s, schematic %.3f %s" $key $got $unit $want $unit]
        }
    }
    foreach {index terminal net} {1 S PW 3 Bn VSS} {
        if {$net ni [split [lindex $words $index] |]} {
            lappend problems "$terminal on [lindex $words $index], not $net"
        }
    }
    return $problems
}

# ------------------------------------------------------------------ main

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root    [file normalize [file join [file dirname [info script]] ..]]
    set gds     [file join $root build layout vco_core.gds]
    set netlist [file join $root build xschem vco_core.spice]
    set rundir  [file join $root build isolbox]
    set deck    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

    file delete -force $rundir
    file mkdir $rundir
    if {[catch {exec $python $deck --layout=$gds --run_dir=$rundir --topcell=vco_core \
            --net_only > [file join $rundir deck.log] 2>@1} message]} {
        puts stderr "isolbox: the KLayout deck failed: $message"
        exit 1
    }
    lassign [isolbox::schematic $netlist] length width
    set problems [isolbox::problems [file join $rundir vco_core_extracted.cir] $length $width]
    if {[llength $problems]} {
        puts "isolbox: FAIL [join $problems {; }]"
        exit 1
    }
    puts [format "isolbox: match, %.2f by %.2f um, S on PW, Bn on VSS" \
        [expr {$length * 1e6}] [expr {$width * 1e6}]]
}
