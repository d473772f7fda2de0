# ------------------------------------------------------------------------------
# raw.tcl  reader of ngspice ASCII raw files
# ------------------------------------------------------------------------------

namespace eval raw {}

# Real ASCII raw file: dict of variable name -> list of values. Names are
# read between tabs, since some of the kit's noise sources have spaces in
# theirs, and a name given twice keeps both, numbered from the second on.
# Tcl reads nan and inf as doubles, and ngspice prints them, so a value
# must be a finite number.
proc raw::read {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]} { error "$path: no variable count" }
    if {![regexp {No\. Points:\s*(\d+)} $text -> points]} { error "$path: no point count" }
    if {[regexp {Flags:\s*complex} $text]} { error "$path: complex data, expected real" }
    set start [string first "Variables:\n" $text]
    set values [string first "Values:\n" $text]
    if {$start < 0 || $values < $start} { error "$path: not an ASCII raw file" }

    set names {}
    foreach line [split [string range $text [expr {$start + 11}] [expr {$values - 1}]] \n] {
        if {[string trim $line] eq ""} { continue }
        set fields [split [string trim $line \t] \t]
        if {[llength $fields] < 3} { error "$path: bad variable line '$line'" }
        set name [lindex $fields 1]
        set base $name
        set copy 1
        while {$name in $names} { set name "$base#[incr copy]" }
        lappend names $name
    }
    if {[llength $names] != $count} { error "$path: $count variables announced, [llength $names] read" }

    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values + 8}] end]]
    set stride [expr {$count + 1}]
    if {[llength $numbers] != $points * $stride} {
        error "$path: expected [expr {$points * $stride}] numbers, read [llength $numbers]"
    }
    set waves [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set list {}
        for {set row 0} {$row < $points} {incr row} {
            set index [expr {$row * $stride}]
            if {[lindex $numbers $index] != $row} { error "$path: point $row out of order" }
            set value [lindex $numbers [expr {$index + 1 + $column}]]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path: '$value' is not a number"
            }
            lappend list $value
        }
        dict set waves [lindex $names $column] $list
    }
    return $waves
}
