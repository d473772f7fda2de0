# ------------------------------------------------------------------------------
# stress.tcl  peak voltage across every kit device terminal pair
# ------------------------------------------------------------------------------
#
# A kit device is an X instance of a subcircuit that the netlist does not
# define (the kit's models do). cparasitic is a wire load, not a device.

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval stress {
    variable wire_loads {cparasitic}
}

# ------------------------------------------------------------------ netlist

# Join continuation lines, drop comments and the control block.
proc stress::logical_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    set in_control 0
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set lower [string tolower $line]
        if {[string match .control* $lower]} { set in_control 1; continue }
        if {[string match .endc* $lower]} { set in_control 0; continue }
        if {$in_control} { continue }
        regsub {\s;.*$} $line {} line
        regsub {\s\$ .*$} $line {} line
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

# Read a deck and the files it includes by a plain path.
proc stress::read_netlist {path} {
    set dir [file dirname $path]
    set out {}
    foreach line [logical_lines $path] {
        set lower [string tolower $line]
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            set name [string trim $name {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join $dir $name]
            }
            # kit model files define no project subcircuit that holds devices
            if {[string match */libs.tech/* $name]} { continue }
            if {![file exists $name]} { error "included file $name is missing" }
            lappend out {*}[read_netlist $name]
        } elseif {[string match .lib* $lower]} {
            continue
        } else {
            lappend out $line
        }
    }
    return $out
}

# Split an instance line into name, nodes and subcircuit.
proc stress::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} { break }
        if {[string tolower $word] eq "params:"} { break }
        lappend words $word
    }
    if {[llength $words] < 3} { error "instance line too short: $line" }
    return [list [string tolower [lindex $words 0]] \
                 [string tolower [lrange $words 1 end-1]] \
                 [string tolower [lindex $words end]]]
}

# Subcircuit table: name -> {ports body}; body holds instance lines only.
proc stress::subcircuits {lines} {
    set table [dict create]
    set top {}
    set current ""
    foreach line $lines {
        set lower [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)(.*)$} $lower -> name rest]} {
            if {$current ne ""} { error "nested .subckt $name" }
            set ports {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0 || $word eq "params:"} { break }
                lappend ports $word
            }
            set current $name
            set body {}
        } elseif {[string match .ends* $lower]} {
            if {$current eq ""} { error ".ends with no .subckt" }
            dict set table $current [list $ports $body]
            set current ""
        } elseif {[string index $lower 0] eq "x"} {
            if {$current eq ""} {
                lappend top $line
            } else {
                lappend body $line
            }
        }
    }
    if {$current ne ""} { error "subcircuit $current has no .ends" }
    return [list $table $top]
}

# Flatten to kit devices: a list of {path model {node ...}}.
proc stress::devices {lines} {
    variable wire_loads
    lassign [subcircuits $lines] table top
    set found {}
    set stack {}
    foreach line $top { lappend stack [list $line "" {}] }
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] line prefix map
        set stack [lrange $stack 0 end-1]
        lassign [instance $line] name nodes model

        set resolved {}
        foreach node $nodes {
            if {$node eq "0" || $node eq "gnd"} {
                lappend resolved 0
            } elseif {[dict exists $map $node]} {
                lappend resolved [dict get $map $node]
            } else {
                lappend resolved $prefix$node
            }
        }

        if {[dict exists $table $model]} {
            lassign [dict get $table $model] ports body
            if {[llength $ports] != [llength $resolved]} {
                error "$prefix$name: [llength $resolved] nodes for $model of [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $resolved { dict set inner $port $node }
            foreach child $body {
                lappend stack [list $child "$prefix$name." $inner]
            }
        } elseif {[lsearch -exact $wire_loads $model] < 0} {
            lappend found [list $prefix$name $model $resolved]
        }
    }
    if {[llength $found] == 0} { error "no kit device found" }
    return [lsort -index 0 $found]
}

# ------------------------------------------------------------------ waveforms

# Raw file: dict of lower-case node name -> list of values, for the nodes
# of the devices given, and time.
proc stress::read_raw {path devices} {
    set wanted {time}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {$node ne "0"} { lappend wanted "v($node)" }
        }
    }
    set waves [dict create]
    dict for {name values} [raw::read $path [lsort -unique $wanted]] {
        set name [string tolower $name]
        regexp {^v\((.*)\)$} $name -> name
        dict set waves $name $values
    }
    if {![dict exists $waves time]} { error "$path: no time" }
    if {[llength [dict get $waves time]] < 2} { error "$path: fewer than two points" }
    return $waves
}

# ------------------------------------------------------------------ worst pair

# Largest |v(a) - v(b)| over every terminal pair of every device. Returns
# {volts device model nodeA nodeB point}. Each pair is bounded first by
# the extremes of its two nodes, and only pairs whose bound can reach the
# worst found so far are scanned point by point, so the result is that of
# a full scan. Equal values go to the pair first in device order.
proc stress::worst {devices waves} {
    set length [llength [dict get $waves time]]
    set zero [lrepeat $length 0.0]

    set extremes [dict create 0 {0.0 0.0}]
    set pairs {}
    set order 0
    foreach device $devices {
        lassign $device path model nodes
        set count [llength $nodes]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set a [lindex $nodes $i]
                set b [lindex $nodes $j]
                if {$a eq $b} { continue }
                foreach node [list $a $b] {
                    if {![dict exists $extremes $node]} {
                        set wave [wave $waves $node $zero $path]
                        dict set extremes $node [list \
                            [tcl::mathfunc::min {*}$wave] [tcl::mathfunc::max {*}$wave]]
                    }
                }
                lassign [dict get $extremes $a] low_a high_a
                lassign [dict get $extremes $b] low_b high_b
                set bound [expr {max($high_a - $low_b, $high_b - $low_a)}]
                lappend pairs [list $bound [incr order] $path $model $a $b]
            }
        }
    }
    if {[llength $pairs] == 0} { error "no terminal pair to check" }

    set best {}
    set best_value -1.0
    set best_order 0
    # lsort is stable, so pairs of equal bound stay in device order
    foreach pair [lsort -real -decreasing -index 0 $pairs] {
        lassign $pair bound order path model a b
        if {$bound < $best_value} { break }
        set point 0
        foreach va [wave $waves $a $zero $path] vb [wave $waves $b $zero $path] {
            set difference [expr {abs($va - $vb)}]
            if {$difference > $best_value
                    || ($difference == $best_value && $order < $best_order)} {
                set best_value $difference
                set best_order $order
                set best [list $difference $path $model $a $b $point]
            }
            incr point
        }
    }
    return $best
}

proc stress::wave {waves node zero path} {
    if {$node eq "0"} { return $zero }
    if {![dict exists $waves $node]} { error "node $node of $path has no waveform" }
    return [dict get $waves $node]
}

# ------------------------------------------------------------------ command

# tclsh scripts/stress.tcl [DECK RAW ...]: prints the worst pair of each
# raw file, each file's figure when there are several, and v_max over all
# of them. With no arguments it reads the run folder of the sign-off tool.
if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    if {[llength $argv] >= 2} {
        set deck [lindex $argv 0]
        set raws [lrange $argv 1 end]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set deck [file join $::env(SIGNOFF_DIR) run.sp]
        set raws [list [file join $::env(SIGNOFF_DIR) stress.raw]]
    } else {
        puts stderr "usage: tclsh scripts/stress.tcl \[DECK RAW ...\]"
        exit 2
    }
    if {[catch {
        set devices [stress::devices [stress::read_netlist $deck]]
        set lines {}
        set v_max -1.0
        foreach raw $raws {
            set waves [stress::read_raw $raw $devices]
            lassign [stress::worst $devices $waves] volts path model a b point
            set time [lindex [dict get $waves time] $point]
            lappend lines [format "stress worst pair in %s: %s (%s) %s to %s, %.4f V at %.3f ns" \
                [file tail $raw] $path $model $a $b $volts [expr {$time * 1e9}]]
            if {[llength $raws] > 1} {
                lappend lines [format "%s = %.4f" [file rootname [file tail $raw]] $volts]
            }
            set v_max [expr {max($v_max, $volts)}]
            unset waves
        }
    } message]} {
        puts stderr "stress: $message"
        exit 1
    }
    puts "stress devices checked: [llength $devices]"
    puts [join $lines \n]
    puts [format "v_max = %.4f" $v_max]
}
