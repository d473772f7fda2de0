# ------------------------------------------------------------------------------
# ngspice.tcl  ngspice runs of the command benches
# ------------------------------------------------------------------------------

namespace eval ngspice {}

# rf_part.spice names its includes from $ROOT, which only signoff's own
# decks expand, so a command bench includes a copy with the path filled in.
proc ngspice::rf_part {root dir} {
    set handle [open [file join $root benches rf_part.spice] r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set path [file join $dir rf_part.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run one deck in batch beside its log and return the log. A non-zero exit,
# an error, an abort, a stalled step or the KLU solver (which gives wrong
# .noise results) fails the run, as it would a deck that signoff runs.
proc ngspice::run {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on [file tail $deck]: $message (see $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {error|abort|too small|klu} $line]} {
            error "ngspice reported '[string trim $line]' in [file tail $deck] (see $log)"
        }
    }
    return $text
}
