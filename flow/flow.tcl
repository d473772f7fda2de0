#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow.tcl  stock OpenROAD flow of the self-test sequencer
# ------------------------------------------------------------------------------

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow figures.tcl]

# The sign-off tool runs this in a folder of its own, make flow in build/flow.
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} elseif {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} else {
    puts stderr "flow: give the work folder"
    exit 1
}

foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "flow: $tool is not on the path"
        exit 1
    }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME does not name the flow's folder"
    exit 1
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]

# ------------------------------------------------------------------ flow
file mkdir $work
set log [file join $work flow.log]
if {[catch {exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work VCO12_ROOT=$root NUM_CORES=1 finish >$log 2>@1}]} {
    puts stderr "flow: the flow failed, see $log"
    exit 1
}
set results [file join $work results ihp-sg13g2 selftest base]
set logs    [file join $work logs ihp-sg13g2 selftest base]

# ------------------------------------------------------------------ routing
if {[catch {
    set handle [open [file join $logs 5_2_route.json]]
    set metrics [json::json2dict [read $handle]]
    close $handle
} message]} {
    puts stderr "flow: no route metrics: $message"
    exit 1
}
if {[catch {route_violations $metrics} violations]} {
    puts stderr "flow: $violations"
    exit 1
}
puts "route_violations = $violations"

# ------------------------------------------------------------------ timing
# Each corner is timed alone, with the 5% derate of the constraints.
set corners [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner lib} $corners {
    set env(CORNER)  $corner
    set env(LIB)     $lib
    set env(RESULTS) $results
    set env(SDC)     [file join $root flow selftest.sdc]
    if {[catch {exec openroad -no_init -exit [file join $root flow report.tcl] 2>@1} output]} {
        puts stderr "flow: timing at $corner failed: $output"
        exit 1
    }
    if {[catch {slack_lines $output $corner} lines]} {
        puts stderr "flow: $lines"
        exit 1
    }
    foreach line $lines { puts $line }
}

# ------------------------------------------------------------------ size
if {[catch {
    set handle [open [file join $logs 6_report.json]]
    set metrics [json::json2dict [read $handle]]
    close $handle
    set area [dict get $metrics finish__design__instance__area]
    set die  [dict get $metrics finish__design__die__area]
} message]} {
    puts stderr "flow: no final metrics: $message"
    exit 1
}
puts "cell_area_um2 = $area"
puts "die_area_um2 = $die"
