# ------------------------------------------------------------------------------
# logic_test.tcl  tests of the logic bench's log reading
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases logic]
source [file join $here .. benches logic.tcl]
source [file join $here check.tcl]

proc log_text {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench {name} {
    return [logic::read_bench_log [log_text $name] $logic::cases]
}

proc reset {name} {
    return [logic::read_reset_log [log_text $name]]
}

# ------------------------------------------------------------------ known answers

check "every case passes" {
    bench good.log
} "0 {}"

check "one miss counted and named" {
    bench failure.log
} "1 reset_mid_pass"

check "no unknown output" {
    reset reset_good.log
} "0"

check "every unknown bit counted" {
    reset reset_unknown.log
} "70"

# ------------------------------------------------------------------ bad input

check "garbled case line fails" {
    bench garbled.log
} "error: garbled case line 'case dead_top pass ed'"

check "empty bench log fails" {
    bench empty.log
} "error: case running_all never reported"

check "case cut short by the watchdog fails" {
    bench timeout.log
} "error: timeout in case stopped_clock*"

check "case that never begins fails" {
    logic::read_bench_log [log_text good.log] [concat $logic::cases extra_case]
} "error: case extra_case never reported"

check "summary that disagrees with the cases fails" {
    logic::read_bench_log [string map {"failures = 0" "failures = 2"} [log_text good.log]] \
        $logic::cases
} "error: summary reads 2 failures, 0 cases missed"

check "garbled reset result fails" {
    reset reset_garbled.log
} "error: garbled result line 'reset_unknowns = none'"

check "empty reset log fails" {
    reset empty.log
} "error: no result line"

check "missing log fails" {
    bench absent.log
} "error: couldn't open*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
