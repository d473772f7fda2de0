# ------------------------------------------------------------------------------
# raw.tcl  reader of ngspice raw files, ASCII and binary
# ------------------------------------------------------------------------------

namespace eval raw {
    # rows of a binary file read at a time
    variable chunk 2048
}

# Real raw file: dict of variable name -> list of values. Names are read
# between tabs, since some of the kit's noise sources have spaces in
# theirs, and a name given twice keeps both, numbered from the second on.
# With a list of wanted names (lower case) only those present are kept.
# Every value must be a finite number: Tcl reads nan and inf as doubles,
# and ngspice writes them.
proc raw::read {path {wanted *}} {
    set handle [open $path rb]
    try {
        lassign [header $handle $path] names points format
        set columns {}
        set column 0
        foreach name $names {
            if {$wanted eq "*" || [string tolower $name] in $wanted} {
                lappend columns $column $name
            }
            incr column
        }
        if {$format eq "binary"} {
            set waves [binary_values $handle $path $names $points $columns]
        } else {
            set waves [ascii_values $handle $path $names $points $columns]
        }
    } finally {
        close $handle
    }
    return $waves
}

# ------------------------------------------------------------------ header

# Lines up to Values: or Binary:; returns {names points format}.
proc raw::header {handle path} {
    set count ""
    set points ""
    set names {}
    set format ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} { continue }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} { continue }
        if {[regexp {^Flags:\s*complex} $line]} { error "$path: complex data, expected real" }
        if {$line eq "Variables:"} {
            if {$count eq ""} { error "$path: no variable count" }
            for {set index 0} {$index < $count} {incr index} {
                if {[gets $handle line] < 0} { error "$path: $count variables announced, $index read" }
                set fields [split [string trim $line \t] \t]
                if {[llength $fields] < 3} { error "$path: bad variable line '$line'" }
                set name [lindex $fields 1]
                set base $name
                set copy 1
                while {$name in $names} { set name "$base#[incr copy]" }
                lappend names $name
            }
            continue
        }
        if {$line eq "Values:"} { set format ascii; break }
        if {$line eq "Binary:"} { set format binary; break }
    }
    if {$count eq ""} { error "$path: no variable count" }
    if {$points eq ""} { error "$path: no point count" }
    if {$format eq ""} { error "$path: no Values: or Binary: line" }
    if {[llength $names] != $count} { error "$path: $count variables announced, [llength $names] read" }
    return [list $names $points $format]
}

# ------------------------------------------------------------------ values

proc raw::ascii_values {handle path names points columns} {
    set count [llength $names]
    set numbers [regexp -all -inline {\S+} [::read $handle]]
    set stride [expr {$count + 1}]
    if {[llength $numbers] != $points * $stride} {
        error "$path: expected [expr {$points * $stride}] numbers, read [llength $numbers]"
    }
    set waves [dict create]
    foreach {column name} $columns {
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
        dict set waves $name $list
    }
    return $waves
}

# Rows of little-endian doubles, one for each variable. NaN stops the
# extremes with an error and infinity fails their range test.
proc raw::binary_values {handle path names points columns} {
    variable chunk
    set count [llength $names]
    set rowbytes [expr {8 * $count}]
    set lists [dict create]
    foreach {column name} $columns { dict set lists $name {} }

    for {set row 0} {$row < $points} {incr row $rows} {
        set rows [expr {min($chunk, $points - $row)}]
        set data [::read $handle [expr {$rows * $rowbytes}]]
        if {[string length $data] != $rows * $rowbytes} {
            error "$path: expected [expr {$points * $rowbytes}] bytes of values,\
                read [expr {$row * $rowbytes + [string length $data]}]"
        }
        binary scan $data q* values
        foreach {column name} $columns {
            set list [dict get $lists $name]
            dict set lists $name {}
            for {set index $column} {$index < $rows * $count} {incr index $count} {
                lappend list [lindex $values $index]
            }
            dict set lists $name $list
        }
    }
    if {[string length [::read $handle 1]] > 0} { error "$path: data beyond $points points" }

    dict for {name list} $lists {
        if {[llength $list] == 0} { continue }
        if {[catch {
            set high [tcl::mathfunc::max {*}$list]
            set low [tcl::mathfunc::min {*}$list]
        }] || !($high < 1e300 && $low > -1e300)} {
            error "$path: $name holds a value that is not a finite number"
        }
    }
    return $lists
}
