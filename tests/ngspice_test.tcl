# ------------------------------------------------------------------------------
# ngspice_test.tcl  tests of the command benches' ngspice runs
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set root  [file normalize [file join $here ..]]
set cases [file join $here cases ngspice]
source [file join $root scripts ngspice.tcl]
source [file join $here check.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    ngspice_test.[pid]]
file mkdir $scratch
foreach name {divider.sp unknown_model.sp} {
    file copy -force [file join $cases $name] $scratch
}

# ------------------------------------------------------------------ runs
check "a clean run returns its log, 0.25 V across the lower resistor" {
    set log [ngspice::run [file join $scratch divider.sp]]
    regexp -line {^figure out = (\S+)} $log -> value
    format %.4f $value
} 0.2500
check "a device of no known model fails the run" {
    ngspice::run [file join $scratch unknown_model.sp]
} "error: *unknown_model.sp*"
check "a missing deck fails" {
    ngspice::run [file join $scratch missing.sp]
} "error: *missing.sp*"

# ------------------------------------------------------------------ RF part
check "the RF part's includes name the project's root" {
    set path [ngspice::rf_part $root $scratch]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [string match {*$ROOT*} $text] [string match "*.include $root/spice/vco12_rf.spice*" $text]
} {0 1}
check "a root with no RF part fails" {
    ngspice::rf_part [file join $scratch nowhere] $scratch
} "error: *"

file delete -force $scratch
puts "$passed passed, $failed failed"
