#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl  Icarus bench and reset test of the sequencer
# ------------------------------------------------------------------------------

namespace eval logic {
    variable cases {
        running_all running_none dead_top
        random_0 random_1 random_2 random_3 random_4 random_5 random_6 random_7
        normal_decode test_fall reset_mid_pass stopped_clock
    }
    variable bench_sources {rtl/selftest.sv tb/analog_model.sv tb/selftest_tb.sv}
    variable reset_sources {rtl/selftest.sv tb/selftest_reset_tb.sv}
}

# ------------------------------------------------------------------ logs

# Bench log: returns {failures misses}. Every case must begin and report
# once, and the summary must agree with the misses counted.
proc logic::read_bench_log {text cases} {
    set begun  {}
    set result [dict create]
    set misses {}
    set summary {}

    foreach line [split $text \n] {
        if {[string match "case *" $line]} {
            if {![regexp {^case (\w+) (begin|pass|miss \(\d+ errors\))$} $line -> name state]} {
                error "garbled case line '$line'"
            }
            set state [lindex $state 0]
            if {[lsearch -exact $cases $name] < 0} { error "unknown case $name" }
            if {$state eq "begin"} {
                if {[lsearch -exact $begun $name] >= 0} { error "case $name begun twice" }
                lappend begun $name
                continue
            }
            if {[lsearch -exact $begun $name] < 0} { error "case $name reported before it began" }
            if {[dict exists $result $name]} { error "case $name reported twice" }
            dict set result $name $state
            if {$state eq "miss"} { lappend misses $name }
        } elseif {[string match "failures*" $line]} {
            if {$summary ne ""} { error "second summary line '$line'" }
            if {![regexp {^failures = (\d+)$} $line -> summary]} {
                error "garbled summary line '$line'"
            }
        } elseif {[string match "timeout*" $line]} {
            error $line
        }
    }

    foreach name $cases {
        if {![dict exists $result $name]} { error "case $name never reported" }
    }
    if {$summary eq ""} { error "no summary line" }
    if {$summary != [llength $misses]} {
        error "summary reads $summary failures, [llength $misses] cases missed"
    }
    return [list [llength $misses] $misses]
}

# Reset log: returns the count of unknown output bits, which must match the
# lines that name them.
proc logic::read_reset_log {text} {
    set named 0
    set count {}
    set checks {}
    foreach line [split $text \n] {
        if {[string match "unknown *" $line]} {
            incr named
        } elseif {[string match "reset checks*" $line]} {
            if {![regexp {^reset checks (\d+)$} $line -> checks]} {
                error "garbled line '$line'"
            }
        } elseif {[string match "reset_unknowns*" $line]} {
            if {$count ne ""} { error "second result line '$line'" }
            if {![regexp {^reset_unknowns = (\d+)$} $line -> count]} {
                error "garbled result line '$line'"
            }
        }
    }
    if {$count eq ""} { error "no result line" }
    if {$checks eq "" || $checks == 0} { error "no output bit was checked" }
    if {$count != $named} { error "result reads $count unknowns, $named named" }
    return $count
}

# ------------------------------------------------------------------ runs

# Compile and run one top in the run folder, failing on any compiler
# message. Returns the simulation log.
proc logic::simulate {root dir top sources} {
    set image [file join $dir $top.vvp]
    set log   [file join $dir $top.log]
    file delete -force $image $log
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} { error "$source is missing" }
        lappend paths $path
    }

    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed on $top\n$message"
    }
    if {[string trim $message] ne ""} { error "iverilog warned on $top\n$message" }
    if {![file exists $image]} { error "iverilog wrote no image of $top" }

    set status [catch {exec vvp -n $image 2>@1} text]
    set handle [open $log w]
    puts $handle $text
    close $handle
    if {$status} { error "vvp failed on $top, see $log" }
    return $text
}

# ------------------------------------------------------------------ command

if {[info exists argv0]
    && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "logic: SIGNOFF_DIR is not set"
        exit 2
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set dir  $::env(SIGNOFF_DIR)
    set ok 1

    if {[catch {
        set text [logic::simulate $root $dir selftest_tb $logic::bench_sources]
        lassign [logic::read_bench_log $text $logic::cases] failures misses
    } message]} {
        puts stderr "logic bench: $message"
        set ok 0
    } else {
        foreach name $misses { puts "logic miss: $name" }
        puts "failures = $failures"
    }

    if {[catch {
        set text [logic::simulate $root $dir selftest_reset_tb $logic::reset_sources]
        set unknowns [logic::read_reset_log $text]
    } message]} {
        puts stderr "logic reset: $message"
        set ok 0
    } else {
        puts "reset_unknowns = $unknowns"
    }

    exit [expr {!$ok}]
}
