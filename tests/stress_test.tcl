# ------------------------------------------------------------------------------
# stress_test.tcl  tests of the device stress measurement
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases stress]
set script [file join $here .. scripts stress.tcl]
source $script
source [file join $cases waves.tcl]

# ------------------------------------------------------------------ waveform files
# The cases are written as ngspice raw files, binary as the stress bench
# writes them and ASCII as older decks do, into a scratch folder.

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    stress_test.[pid]]
file mkdir $scratch

proc raw_header {title names rows format} {
    set text "Title: $title\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [expr {[llength $names] + 1}]\n"
    append text "No. Points: [llength $rows]\nVariables:\n\t0\ttime\ttime\n"
    set index 1
    foreach name $names {
        append text "\t$index\tv($name)\tvoltage\n"
        incr index
    }
    append text "$format:\n"
    return $text
}

proc raw_binary {title names rows} {
    set data [raw_header $title $names $rows Binary]
    set point 0
    foreach row $rows {
        append data [binary format q* [list [expr {$point * 1e-12}] {*}$row]]
        incr point
    }
    return $data
}

proc raw_ascii {title names rows} {
    set text [raw_header $title $names $rows Values]
    set point 0
    foreach row $rows {
        append text [format " %d\t%.15e\n" $point [expr {$point * 1e-12}]]
        foreach value $row { append text [format "\t%.15e\n" $value] }
        append text "\n"
        incr point
    }
    return $text
}

proc write_case {name data} {
    global scratch
    set handle [open [file join $scratch $name] wb]
    puts -nonewline $handle $data
    close $handle
}

set device_data [raw_binary "stress case, transistor worst" $wave_nodes $wave_device_worst]
write_case device_worst.raw $device_data
write_case device_worst_ascii.raw \
    [raw_ascii "stress case, transistor worst" $wave_nodes $wave_device_worst]
write_case resistor_worst.raw \
    [raw_binary "stress case, resistor worst" $wave_nodes $wave_resistor_worst]
write_case in_phase.raw [raw_binary "stress case, pair in phase" $wave_nodes $wave_in_phase]
write_case device_half.raw \
    [raw_binary "stress case, transistor worst halved" $wave_nodes $wave_device_half]

# the inner node not saved
write_case missing_node.raw [raw_binary "stress case, inner node not saved" \
    [lrange $wave_nodes 0 2] [lmap row $wave_device_worst {lrange $row 0 2}]]

# one value not a number, and one infinite
set nan [binary format H16 000000000000f87f]
set inf [binary format H16 000000000000f07f]
set seven [binary format q 1.7]
write_case nan.raw [string map [list $seven $nan] $device_data]
write_case inf.raw [string map [list $seven $inf] $device_data]

# the last point cut short, and one point more or less announced than written
write_case cut.raw [string range $device_data 0 end-8]
write_case short.raw [string map {"No. Points: 3" "No. Points: 4"} $device_data]
write_case long.raw [string map {"No. Points: 3" "No. Points: 2"} $device_data]

source [file join $here check.tcl]

proc measure {deck raw} {
    global cases scratch
    set devices [stress::devices [stress::read_netlist [file join $cases $deck]]]
    set waves [stress::read_raw [file join $scratch $raw] $devices]
    lassign [stress::worst $devices $waves] volts path model a b point
    return [format "%.3f %s %s %s %s %d" $volts $path $model $a $b $point]
}

# the command as the bench runs it; its v_ lines and status
proc command {deck args} {
    global cases scratch script
    set raws [lmap raw $args {file join $scratch $raw}]
    set status [catch {exec tclsh $script [file join $cases $deck] {*}$raws 2>@1} output]
    set figures [lmap line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { list $name $value } else { continue }
    }]
    return [list $status [join $figures]]
}

# ------------------------------------------------------------------ known answers

check "devices found, wire load left out" {
    set devices [stress::devices [stress::read_netlist [file join $cases pair.sp]]]
    join [lmap device $devices {lindex $device 0}] ,
} "xtop.xin.xm1,xtop.xr1"

check "ports mapped through two levels" {
    set devices [stress::devices [stress::read_netlist [file join $cases pair.sp]]]
    lindex $devices 0 2
} "n1 n2 xtop.inner 0"

check "negative difference counts by its size" {
    measure pair.sp device_worst.raw
} "1.700 xtop.xin.xm1 sg13_lv_nmos n2 xtop.inner 2"

check "ASCII raw file reads the same" {
    measure pair.sp device_worst_ascii.raw
} "1.700 xtop.xin.xm1 sg13_lv_nmos n2 xtop.inner 2"

check "resistor worst" {
    measure pair.sp resistor_worst.raw
} "2.200 xtop.xr1 rppd n2 xtop.tap 1"

check "transistor worst, devices in the other order" {
    measure pair_swapped.sp device_worst.raw
} "1.700 xtop.xin.xm1 sg13_lv_nmos n2 xtop.inner 2"

check "resistor worst, devices in the other order" {
    measure pair_swapped.sp resistor_worst.raw
} "2.200 xtop.xr1 rppd n2 xtop.tap 1"

check "largest bound in phase, scanned worst elsewhere" {
    measure pair.sp in_phase.raw
} "1.400 xtop.xin.xm1 sg13_lv_nmos n2 xtop.inner 2"

check "worst of two runs, larger first" {
    command pair.sp device_worst.raw device_half.raw
} "0 {device_worst 1.7000 device_half 0.8500 v_max 1.7000}"

check "worst of two runs, larger second" {
    command pair.sp device_half.raw device_worst.raw
} "0 {device_half 0.8500 device_worst 1.7000 v_max 1.7000}"

# ------------------------------------------------------------------ bad input

check "node with no waveform fails" {
    measure pair.sp missing_node.raw
} "error: node xtop.tap of xtop.xr1 has no waveform"

check "value not a number fails" {
    measure pair.sp nan.raw
} "error: *v(xtop.inner) holds a value that is not a finite number"

check "infinite value fails" {
    measure pair.sp inf.raw
} "error: *v(xtop.inner) holds a value that is not a finite number"

check "cut file fails" {
    measure pair.sp cut.raw
} "error: *expected 120 bytes of values, read 112"

check "short file fails" {
    measure pair.sp short.raw
} "error: *expected 160 bytes of values, read 120"

check "long file fails" {
    measure pair.sp long.raw
} "error: *data beyond 2 points"

check "missing raw file fails" {
    measure pair.sp absent.raw
} "error: couldn't open*"

check "missing deck fails" {
    measure absent.sp device_worst.raw
} "error: couldn't open*"

check "wrong node count fails" {
    measure ports.sp device_worst.raw
} "error: xtop: 3 nodes for cell of 2 ports"

check "second run missing fails the command" {
    command pair.sp device_worst.raw absent.raw
} "1 *"

check "one run prints v_max alone" {
    command pair.sp resistor_worst.raw
} "0 {v_max 2.2000}"

check "no v_max when a run fails" {
    lindex [command pair.sp device_worst.raw nan.raw] 1
} ""

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
