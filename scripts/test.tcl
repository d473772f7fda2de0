#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# test.tcl  own tests, sign-off of every configuration, pending list
# ------------------------------------------------------------------------------

cd [file normalize [file join [file dirname [info script]] ..]]

proc run {args} {
    puts "== $args"
    set status [catch {exec {*}$args >@stdout 2>@stderr}]
    return $status
}

# own tests first: a failure here stops before the long runs
if {[run tclsh tests/run.tcl]} {
    puts stderr "test: the project's own tests failed"
    exit 1
}

set failures 0

# the isolbox of the drawn core, which signoff's LVS cannot match
if {[run tclsh scripts/isolbox.tcl]} { incr failures }

# limits and cell lists are parts that the configurations include
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config] || [string match *.cells.toml $config]} { continue }
    if {[run signoff run $config]} { incr failures }
}

run tclsh scripts/pending.tcl
exit [expr {$failures > 0}]
