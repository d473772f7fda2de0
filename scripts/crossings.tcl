#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# crossings.tcl  shortest benches at the crossed corners
# ------------------------------------------------------------------------------

namespace eval crossings {
    variable config crossings/crossings.toml
    variable limits signoff/vco12.limits.toml
    variable output doc/crossings.rst

    # block, bench, extra arguments of signoff sim
    # The sequencer runs as RTL in d_cosim and does not move with the
    # corner, so the whole circuit takes the start-up bench, in which it
    # decodes ADCW, in place of the far longer self-test bench.
    variable blocks {
        {"core and buffer"              tune     {}}
        {"tail mirror"                  tail     {}}
        {"detector and comparator"      detect   {--samples 0}}
        {"whole circuit with sequencer" startup  {}}
        {"supply stress"                stress   {}}
    }
}

# ------------------------------------------------------------------ TOML tables

# Value of one TOML scalar, array or inline table, as a Tcl string, list or dict.
proc crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} { return $inner }
    if {[string is double -strict $text]} { return $text }
    if {$text eq "true" || $text eq "false"} { return $text }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split_items $inner] { lappend items [toml_value $item] }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach item [split_items $inner] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $item -> key value]} {
                error "bad inline table entry '$item'"
            }
            dict set table $key [toml_value $value]
        }
        return $table
    }
    error "cannot read TOML value '$text'"
}

# Split on top-level commas, outside quotes and brackets.
proc crossings::split_items {text} {
    set items {}
    set state {0 0}
    set current ""
    foreach char [split $text ""] {
        if {$state eq {0 0} && $char eq ","} {
            if {[string trim $current] ne ""} { lappend items $current }
            set current ""
            continue
        }
        step $char state
        append current $char
    }
    if {[string trim $current] ne ""} { lappend items $current }
    return $items
}

# Every [[NAME]] table of a TOML text, as a list of dicts in file order.
proc crossings::toml_tables {text name} {
    set tables {}
    set inside 0
    set current {}
    set pending ""
    foreach line [split $text \n] {
        regsub {^\s*#.*$} $line {} line
        if {$pending ne ""} {
            append pending " " [string trim $line]
            if {[bracket_depth $pending] > 0} { continue }
            set line $pending
            set pending ""
        }
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $current }
            set inside [expr {[regexp {^\[\[\s*([^\]]+?)\s*\]\]$} $line -> table] && $table eq $name}]
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            error "cannot read TOML line '$line'"
        }
        regsub {\s+#[^"\]\}]*$} $value {} value
        if {[bracket_depth $value] > 0} {
            set pending $line
            continue
        }
        if {$inside} {
            dict set current $key [toml_value $value]
        }
    }
    if {$pending ne ""} { error "unclosed array or table at the end" }
    if {$inside} { lappend tables $current }
    return $tables
}

proc crossings::bracket_depth {text} {
    set state {0 0}
    foreach char [split $text ""] { step $char state }
    return [lindex $state 1]
}

# One character of a TOML value: the state is {quoted depth}, where quoted
# is 1 inside a string and depth counts the open brackets and braces
# outside strings.
proc crossings::step {char var} {
    upvar 1 $var state
    lassign $state quoted depth
    if {$char eq "\""} {
        set quoted [expr {!$quoted}]
    } elseif {!$quoted && ($char eq "\[" || $char eq "\{")} {
        incr depth
    } elseif {!$quoted && ($char eq "\]" || $char eq "\}")} {
        incr depth -1
    }
    set state [list $quoted $depth]
}

proc crossings::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------ figures

# Figures that signoff sim printed for one bench at one corner, as a list
# of a dict (name to {least greatest}) and the count of figures left off.
# The line reads "BENCH CORNER: name=value, ...". A name printed several
# times shows its range (least..greatest), and a long line ends with
# "and N more".
proc crossings::figures {text bench corner} {
    set found 0
    set values [dict create]
    set more 0
    foreach line [split $text \n] {
        if {![string match "$bench $corner: *" $line]} { continue }
        if {$found} { error "$bench at $corner printed two figure lines" }
        set found 1
        set body [string range $line [string length "$bench $corner: "] end]
        if {[regexp {^(.*) and (\d+) more$} $body -> body more]} {}
        foreach pair [split $body ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $pair -> name value]} {
                error "$bench at $corner: cannot read '$pair'"
            }
            if {[dict exists $values $name]} {
                error "$bench at $corner: $name printed twice"
            }
            dict set values $name [range $bench $corner $name $value]
        }
    }
    if {!$found} { error "$bench at $corner printed no figures" }
    return [list $values $more]
}

proc crossings::range {bench corner name value} {
    set ends [split [string map {.. |} $value] |]
    if {[llength $ends] == 1} { lappend ends [lindex $ends 0] }
    foreach end $ends {
        if {[llength $ends] != 2 || ![string is double -strict $end]} {
            error "$bench at $corner: $name is '$value', not a number"
        }
    }
    lassign $ends least greatest
    if {$least > $greatest} {
        error "$bench at $corner: $name range '$value' runs backwards"
    }
    return $ends
}

# Figures of a run's own ngspice log, lines "name = value", as a dict of
# name to {least greatest}. Lines of any other form are passed over.
proc crossings::log_figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![string is double -strict $value]} { continue }
        if {[dict exists $values $name]} {
            lassign [dict get $values $name] least greatest
            set value [list [expr {min($least, $value)}] [expr {max($greatest, $value)}]]
        } else {
            set value [list $value $value]
        }
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------ limits

# Rows of the limit files whose figure is BENCH.NAME, and which gate.
proc crossings::rows {texts bench} {
    set found {}
    foreach text $texts {
        foreach row [toml_tables $text spec] {
            if {![dict exists $row figure]} { continue }
            if {![string match "$bench.*" [dict get $row figure]]} { continue }
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} { continue }
            if {![dict exists $row min] && ![dict exists $row max]} { continue }
            lappend found $row
        }
    }
    return $found
}

# Whether a row binds at a crossing: its corners list and its at table.
proc crossings::binds {row corner} {
    if {[dict exists $row corners]} {
        if {[lsearch -exact [dict get $row corners] [dict get $corner name]] < 0} {
            return 0
        }
    }
    if {[dict exists $row at]} {
        dict for {key wanted} [dict get $row at] {
            if {![dict exists $corner $key]} { continue }
            set value [dict get $corner $key]
            set match 0
            foreach item $wanted {
                if {[string is double -strict $item] && abs($item - $value) < 1e-9} {
                    set match 1
                }
            }
            if {!$match} { return 0 }
        }
    }
    return 1
}

# pass or FAIL against the row's min and max, for a value or a range
proc crossings::judge {row value} {
    lassign $value least greatest
    if {$greatest eq ""} { set greatest $least }
    if {[dict exists $row min] && $least < [dict get $row min]} { return FAIL }
    if {[dict exists $row max] && $greatest > [dict get $row max]} { return FAIL }
    return pass
}

proc crossings::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        if {[dict get $row min] == [dict get $row max]} {
            return "[dict get $row min]$unit"
        }
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {$has_min} { return "at least [dict get $row min]$unit" }
    return "at most [dict get $row max]$unit"
}

proc crossings::at_text {row} {
    set words {}
    if {[dict exists $row at]} {
        dict for {key value} [dict get $row at] {
            switch -- $key {
                vdd     { lappend words "[join $value {, }] V" }
                temp    { lappend words "[join $value {, }] C" }
                default { lappend words "$key [join $value {, }]" }
            }
        }
    }
    if {[dict exists $row corners]} {
        lappend words [join [dict get $row corners] ", "]
    }
    return [join $words ", "]
}

# ------------------------------------------------------------------ table rows

# Table rows of one bench at one crossing: {block bench crossing figure value
# limit result}. Figures left off the printed line are read from the log.
proc crossings::results {block bench corner rows output log} {
    set name [dict get $corner name]
    set table {}
    if {[catch {figures $output $bench $name} parsed]} {
        set parsed [list [dict create] 0]
    }
    lassign $parsed values more
    set logged [expr {$more > 0 ? [log_figures $log] : [dict create]}]
    foreach row $rows {
        set figure [lindex [split [dict get $row figure] .] end]
        set limit [limit_text $row]
        if {[dict exists $values $figure]} {
            set value [dict get $values $figure]
        } elseif {[dict exists $logged $figure]} {
            set value [dict get $logged $figure]
        } else {
            lappend table [list $block $bench $name $figure "none" $limit "FAIL, no figure"]
            continue
        }
        if {[binds $row $corner]} {
            set result [judge $row $value]
        } else {
            set result "not bound"
            append limit " (at [at_text $row] only)"
        }
        lassign $value least greatest
        set shown [expr {$least == $greatest ? $least : "$least..$greatest"}]
        lappend table [list $block $bench $name $figure $shown $limit $result]
    }
    return $table
}

# ------------------------------------------------------------------ runs

proc crossings::run_all {jobs queue} {
    variable running 0
    variable outputs [dict create]
    variable waiting $queue
    variable limit $jobs
    variable done 0
    if {[llength $waiting] == 0} { return $outputs }
    start_next
    vwait crossings::done
    return $outputs
}

proc crossings::start_next {} {
    variable running
    variable waiting
    variable limit
    variable config
    while {$running < $limit && [llength $waiting] > 0} {
        set job [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        lassign $job bench corner extra
        set folder build/crossings/$bench/$corner
        file mkdir [file dirname $folder]
        set command [list signoff sim $config $bench --corner $corner -j 1 --out $folder {*}$extra]
        puts "crossings: $bench at $corner"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list crossings::collect $channel $bench $corner]
        incr running
    }
}

proc crossings::collect {channel bench corner} {
    variable outputs
    variable running
    variable waiting
    variable done
    dict append outputs "$bench $corner" [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict append outputs "$bench $corner" "\n$message\n"
    }
    set handle [open build/crossings/$bench/$corner.log w]
    puts -nonewline $handle [dict get $outputs "$bench $corner"]
    close $handle
    incr running -1
    if {[llength $waiting] > 0} {
        start_next
    } elseif {$running == 0} {
        set done 1
    }
}

# ------------------------------------------------------------------ document

proc crossings::rst_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: [join $widths { }]\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}

proc crossings::document {corners table command date} {
    set failures 0
    set judged 0
    foreach row $table {
        set result [lindex $row end]
        if {$result eq "not bound"} { continue }
        incr judged
        if {$result ne "pass"} { incr failures }
    }

    set text ".. [string repeat - 78]\n"
    append text ".. crossings.rst  generated by scripts/crossings.tcl, do not edit\n"
    append text ".. [string repeat - 78]\n\n"
    append text "=======================\nvco12 crossed corners\n=======================\n\n"
    append text "The sign-off corners of vco12 pair slow MOS devices with worst-case\n"
    append text "passives and fast MOS devices with best-case ones. The crossings below\n"
    append text "take the other combinations that the specification's ranges allow\n"
    append text "(VDD 1.08 to 1.32 V, -40 to 125 C). The shortest bench of each block\n"
    append text "runs once at each crossing, outside CI, and each figure is judged\n"
    append text "against its row of the specification. The core is simulated from its\n"
    append text "extracted layout. The whole circuit takes the start-up bench, because\n"
    append text "the sequencer runs as RTL in d_cosim and does not change with the\n"
    append text "corner.\n\n"
    append text "1. Crossings\n============\n\n"
    append text "The crossings are the following corners.\n\n"
    set rows {}
    foreach corner $corners {
        set passives [lsort -unique [list [dict get $corner res] [dict get $corner cap] [dict get $corner hbt]]]
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [join $passives /] [format %.2f [dict get $corner vdd]] [dict get $corner temp]]
    }
    append text [rst_table {28 16 20 18 18} {Crossing MOS Passives "VDD (V)" "Temp (C)"} $rows] "\n"

    append text "2. Results\n==========\n\n"
    append text "Of the $judged figures judged, $failures fail. A row that the\n"
    append text "specification sets at one supply or temperature alone is listed as\n"
    append text "not bound at the other crossings. The results are listed below.\n\n"
    append text [rst_table {18 10 18 18 12 16 8} \
        {Block Bench Crossing Figure Value Limit Result} $table] "\n"

    append text "3. Run\n======\n\n"
    append text "The figures come from the schematic netlists, run with\n"
    append text "``$command`` on $date.\n"
    return $text
}

# ------------------------------------------------------------------ command

# tclsh scripts/crossings.tcl [JOBS]       run every bench, then write the table
# tclsh scripts/crossings.tcl -report      write the table from the last run
if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    cd [file normalize [file join [file dirname [info script]] ..]]
    set report [expr {[lindex $argv 0] eq "-report"}]
    set jobs 4
    if {!$report && [llength $argv] > 0} { set jobs [lindex $argv 0] }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
        puts stderr "usage: tclsh scripts/crossings.tcl \[JOBS, 1 to 4 | -report\]"
        exit 2
    }

    if {[catch {
        set corners [crossings::toml_tables [crossings::read_file $crossings::config] corner]
        set texts [list [crossings::read_file $crossings::limits]]
    } message]} {
        puts stderr "crossings: $message"
        exit 1
    }

    # each run's printed output, and the command and date of the run
    set queue {}
    foreach entry $crossings::blocks {
        lassign $entry block bench extra
        foreach corner $corners {
            lappend queue [list $bench [dict get $corner name] $extra]
        }
    }
    set stamp build/crossings/run.txt
    if {$report} {
        if {[catch {
            lassign [split [string trim [crossings::read_file $stamp]] \n] command date
            set outputs [dict create]
            foreach job $queue {
                lassign $job bench corner
                dict set outputs "$bench $corner" \
                    [crossings::read_file build/crossings/$bench/$corner.log]
            }
        } message]} {
            puts stderr "crossings: no complete run to report ($message)"
            exit 1
        }
    } else {
        set command "make crossings"
        if {$jobs != 4} { append command " CROSSINGS_JOBS=$jobs" }
        set date [clock format [clock seconds] -format "%Y-%m-%d" -gmt 1]
        file mkdir build/crossings
        set handle [open $stamp w]
        puts $handle "$command\n$date"
        close $handle
        set outputs [crossings::run_all $jobs $queue]
    }

    # judgement and document
    set table {}
    foreach entry $crossings::blocks {
        lassign $entry block bench extra
        set rows [crossings::rows $texts $bench]
        foreach corner $corners {
            set name [dict get $corner name]
            set log ""
            catch {
                set log [crossings::read_file build/crossings/$bench/$name/spec/$bench/$name/run.log]
            }
            lappend table {*}[crossings::results $block $bench $corner $rows \
                [dict get $outputs "$bench $name"] $log]
        }
    }

    set handle [open $crossings::output w]
    puts -nonewline $handle [crossings::document $corners $table $command $date]
    close $handle
    set failures [llength [lsearch -all -glob -index end $table FAIL*]]
    puts "crossings: $crossings::output, $failures failing figures"
}
