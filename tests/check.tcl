# ------------------------------------------------------------------------------
# check.tcl  the check procedure and counters that every own test file uses
# ------------------------------------------------------------------------------
#
# check runs a script in the caller's scope and compares its result, or
# "error: " and the message, with a glob pattern. A test file ends with
# puts "$passed passed, $failed failed", which tests/run.tcl reads.

set passed 0
set failed 0

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: got '$result', expected '$expected'"
    }
}
