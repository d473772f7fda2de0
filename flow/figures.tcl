# ------------------------------------------------------------------------------
# figures.tcl  figures read from the flow's metrics and timing
# ------------------------------------------------------------------------------

# detailed-route violations after the router's last pass
proc route_violations {metrics} {
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "route metrics lack $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "route violation count '$count' is not a count"
    }
    return $count
}

# The four slack lines of one corner, in a fixed order; any missing,
# repeated or unreadable line fails.
proc slack_lines {output corner} {
    set lines {}
    foreach check {setup hold recovery removal} {
        set name ${check}_slack_${corner}_ns
        set found [regexp -all -line -inline "^$name = (\\S+)\$" $output]
        if {[llength $found] != 2} {
            error "timing at $corner gave [expr {[llength $found] / 2}] lines of $name"
        }
        set value [lindex $found 1]
        # Tcl takes Inf and NaN as doubles, and OpenSTA prints INF for an
        # unconstrained path, so only a plain decimal is a slack.
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "timing at $corner gave $name '$value'"
        }
        lappend lines "$name = $value"
    }
    return $lines
}
