# ------------------------------------------------------------------------------
# stress_test.tcl  tests of the device stress measurement
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases stress]
source [file join $here .. scripts stress.tcl]
source [file join $cases waves.tcl]

# ------------------------------------------------------------------ waveform files
# The cases are written as ngspice ASCII raw files into a scratch folder.

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    stress_test.[pid]]
file mkdir $scratch

proc raw_text {title names rows} {
    set text "Title: $title\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [expr {[llength $names] + 1}]\n"
    append text "No. Points: [llength $rows]\nVariables:\n\t0\ttime\ttime\n"
    set index 1
    foreach name $names {
        append text "\t$index\tv($name)\tvoltage\n"
        incr index
    }
    append text "Values:\n"
    set point 0
    foreach row $rows {
        append text [format " %d\t%.15e\n" $point [expr {$point * 1e-12}]]
        foreach value $row { append text [format "\t%.15e\n" $value] }
        append text "\n"
        incr point
    }
    return $text
}

proc write_case {name text} {
    global scratch
    set handle [open [file join $scratch $name] w]
    puts -nonewline $handle $text
    close $handle
}

set device_text [raw_text "stress case, transistor worst" $wave_nodes $wave_device_worst]
write_case device_worst.raw $device_text
write_case resistor_worst.raw \
    [raw_text "stress case, resistor worst" $wave_nodes $wave_resistor_worst]

# the inner node not saved
write_case missing_node.raw [raw_text "stress case, inner node not saved" \
    [lrange $wave_nodes 0 2] [lmap row $wave_device_worst {lrange $row 0 2}]]

# one value that is not a number
write_case garbled.raw [string map {1.700000000000000e+00 1.7O0000000000000e+00} $device_text]

# one point more announced than written
write_case short.raw [string map {"No. Points: 3" "No. Points: 4"} $device_text]

source [file join $here check.tcl]

proc measure {deck raw} {
    global cases scratch
    set devices [stress::devices [stress::read_netlist [file join $cases $deck]]]
    set waves [stress::read_raw [file join $scratch $raw]]
    lassign [stress::worst $devices $waves] volts path model a b
    return [format "%.3f %s %s %s %s" $volts $path $model $a $b]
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
} "1.700 xtop.xin.xm1 sg13_lv_nmos n2 xtop.inner"

check "resistor worst" {
    measure pair.sp resistor_worst.raw
} "2.200 xtop.xr1 rppd n2 xtop.tap"

check "transistor worst, devices in the other order" {
    measure pair_swapped.sp device_worst.raw
} "1.700 xtop.xin.xm1 sg13_lv_nmos n2 xtop.inner"

check "resistor worst, devices in the other order" {
    measure pair_swapped.sp resistor_worst.raw
} "2.200 xtop.xr1 rppd n2 xtop.tap"

# ------------------------------------------------------------------ bad input

check "node with no waveform fails" {
    measure pair.sp missing_node.raw
} "error: node xtop.tap of xtop.xr1 has no waveform"

check "garbled number fails" {
    measure pair.sp garbled.raw
} "error: *is not a number"

check "short file fails" {
    measure pair.sp short.raw
} "error: *expected 24 numbers, read 18"

check "missing raw file fails" {
    measure pair.sp absent.raw
} "error: couldn't open*"

check "missing deck fails" {
    measure absent.sp device_worst.raw
} "error: couldn't open*"

check "wrong node count fails" {
    measure ports.sp device_worst.raw
} "error: xtop: 3 nodes for cell of 2 ports"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
