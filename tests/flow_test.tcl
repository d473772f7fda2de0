# ------------------------------------------------------------------------------
# flow_test.tcl  tests of the figures read from the sequencer flow
# ------------------------------------------------------------------------------

package require json

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases flow]
source [file join $here .. flow figures.tcl]
source [file join $here check.tcl]

proc metrics {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return [json::json2dict $text]
}

proc report {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------ routing
check "clean route reads the last pass, not the first" {
    route_violations [metrics route_clean.json]
} 0
check "dirty route reads its count" {
    route_violations [metrics route_dirty.json]
} 3
check "route without a last pass fails" {
    route_violations [metrics route_unfinished.json]
} "error: route metrics lack*"
check "garbled count fails" {
    route_violations [metrics route_garbled.json]
} "error: *not a count"
check "empty metrics fail" {
    route_violations {}
} "error: route metrics lack*"

# ------------------------------------------------------------------ timing
check "slow corner lines in order" {
    join [slack_lines [report timing_slow.log] slow] |
} "setup_slack_slow_ns = 5.1307|hold_slack_slow_ns = 0.3818|recovery_slack_slow_ns = 6.1711|removal_slack_slow_ns = 0.3951"
check "negative slack kept with its sign, whatever the order printed" {
    join [slack_lines [report timing_negative.log] fast] |
} "setup_slack_fast_ns = 5.5770|hold_slack_fast_ns = -0.0420|recovery_slack_fast_ns = 7.1711|removal_slack_fast_ns = -0.0420"
check "lines of the other corner fail" {
    slack_lines [report timing_slow.log] fast
} "error: timing at fast gave 0 lines of setup_slack_fast_ns"
check "a missing check fails" {
    slack_lines [report timing_short.log] slow
} "error: timing at slow gave 0 lines of removal_slack_slow_ns"
check "an unreadable slack fails" {
    slack_lines [report timing_garbled.log] slow
} "error: timing at slow gave hold_slack_slow_ns 'INF'"
check "a repeated line fails" {
    slack_lines [report timing_twice.log] slow
} "error: timing at slow gave 2 lines of hold_slack_slow_ns"
check "empty output fails" {
    slack_lines "" slow
} "error: timing at slow gave 0 lines of setup_slack_slow_ns"

puts "$passed passed, $failed failed"
