# ------------------------------------------------------------------------------
# leeson.tcl  Leeson phase-noise terms from ngspice results
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval leeson {
    variable boltzmann 1.380649e-23
}

# ------------------------------------------------------------------ reading

# Lines "figure NAME = VALUE" of an ngspice log, for the names asked. A name
# that is missing, printed twice or not a number is an error, and so is a
# negative value where the deck prints -1 for a measure that failed.
proc leeson::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^figure\s+(\S+)\s*=\s*(\S+)\s*$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} { continue }
        if {[dict exists $found $name]} { error "figure $name printed twice" }
        if {![number $value]} { error "figure $name is '$value', not a number" }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "figure $name not printed" }
    }
    return $found
}

# Columns of numbers as wrdata writes them, at least two rows.
proc leeson::read_table {path columns} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        if {[llength $words] != $columns} {
            error "$path line $index: [llength $words] columns, expected $columns"
        }
        foreach word $words {
            if {![number $word]} { error "$path line $index: '$word' is not a number" }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} { error "$path: fewer than two rows" }
    return $rows
}

# ------------------------------------------------------------------ tank

# Peak of |Z| and its -3 dB width from a sweep of rows {f |Z|}, linearly
# interpolated on each side. The peak must lie inside the sweep, with both
# half-power points reached.
proc leeson::tank_q {rows} {
    set count [llength $rows]
    if {$count < 3} { error "tank sweep: fewer than three points" }
    set peak 0
    for {set k 1} {$k < $count} {incr k} {
        lassign [lindex $rows $k] f z
        lassign [lindex $rows [expr {$k - 1}]] f0
        if {$f <= $f0} { error "tank sweep: frequency does not rise at point $k" }
        if {$z > [lindex $rows $peak 1]} { set peak $k }
    }
    lassign [lindex $rows $peak] fpeak rp
    if {$rp <= 0} { error "tank sweep: no positive impedance" }
    set half [expr {$rp / sqrt(2.0)}]

    set lower ""
    for {set k $peak} {$k > 0} {incr k -1} {
        lassign [lindex $rows $k] f2 z2
        lassign [lindex $rows [expr {$k - 1}]] f1 z1
        if {$z1 <= $half} {
            set lower [expr {$f1 + ($half - $z1) * ($f2 - $f1) / ($z2 - $z1)}]
            break
        }
    }
    set upper ""
    for {set k $peak} {$k < $count - 1} {incr k} {
        lassign [lindex $rows $k] f1 z1
        lassign [lindex $rows [expr {$k + 1}]] f2 z2
        if {$z2 <= $half} {
            set upper [expr {$f1 + ($z1 - $half) * ($f2 - $f1) / ($z1 - $z2)}]
            break
        }
    }
    if {$lower eq "" || $upper eq ""} { error "tank sweep: the -3 dB points lie outside the sweep" }
    return [dict create f_res $fpeak rp $rp q [expr {$fpeak / ($upper - $lower)}] \
        lower $lower upper $upper]
}

# ------------------------------------------------------------------ noise

# Density (A^2/Hz) at the input of .noise from the output densities (V/rtHz)
# of the named devices, scaled by the run's own gain (onoise over inoise).
proc leeson::referred {waves pattern} {
    foreach name {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $waves $name]} { error "noise data: no vector $name" }
    }
    set output [dict get $waves onoise_spectrum]
    set input  [dict get $waves inoise_spectrum]
    set matched [dict keys $waves "onoise_$pattern"]
    if {[llength $matched] == 0} { error "noise data: no device matches '$pattern'" }
    set sum {}
    foreach out $output in $input {
        if {$out <= 0 || $in <= 0} { error "noise data: zero total noise" }
        lappend sum 0.0
    }
    foreach name $matched {
        if {[string match *#* $name]} { error "noise data: device $name given twice" }
        set k 0
        foreach value [dict get $waves $name] out $output in $input {
            set scaled [expr {$value * $in / $out}]
            lset sum $k [expr {[lindex $sum $k] + $scaled * $scaled}]
            incr k
        }
    }
    return [list [dict get $waves frequency] $sum [llength $matched]]
}

# Corner of 1/f noise: the frequency at which the density's excess over its
# own floor (the least density of the sweep) falls to the white level given,
# interpolated on log scales.
proc leeson::flicker_corner {frequencies densities white} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 3} {
        error "flicker: need three or more points of frequency and density"
    }
    positive flicker white $white
    set last 0
    foreach f $frequencies s $densities {
        if {![number $f] || ![number $s] || $f <= $last || $s <= 0} {
            error "flicker: frequency '$f', density '$s'"
        }
        set last $f
    }
    set floor [tcl::mathfunc::min {*}$densities]
    set excess [lmap s $densities {expr {$s - $floor}}]
    if {[lindex $excess 0] < $white} { error "flicker: the corner lies below the sweep" }
    for {set k 1} {$k < [llength $excess]} {incr k} {
        set e2 [lindex $excess $k]
        if {$e2 >= $white} { continue }
        set e1 [lindex $excess [expr {$k - 1}]]
        set f1 [lindex $frequencies [expr {$k - 1}]]
        set f2 [lindex $frequencies $k]
        if {$e2 > 0} {
            set share [expr {log($e1 / $white) / log($e1 / $e2)}]
        } else {
            set share [expr {($e1 - $white) / ($e1 - $e2)}]
        }
        return [expr {$f1 * pow($f2 / $f1, $share)}]
    }
}

# Noise factor: the noise current density across the tank over that of its
# own parallel resistance
proc leeson::noise_factor {density rp temp} {
    variable boltzmann
    positive noise_factor density $density rp $rp temp $temp
    return [expr {$density * $rp / (4.0 * $boltzmann * $temp)}]
}

# ------------------------------------------------------------------ oscillator

# Carrier power in the tank from the differential peak amplitude
proc leeson::signal_power {amplitude rp} {
    positive signal_power amplitude $amplitude rp $rp
    return [expr {$amplitude * $amplitude / (2.0 * $rp)}]
}

# Tuning gain from two points (frequency in Hz, VTUNE in V), signed
proc leeson::kvco {f1 v1 f2 v2} {
    foreach value [list $f1 $v1 $f2 $v2] {
        if {![number $value]} { error "kvco: '$value' is not a number" }
    }
    if {$v1 == $v2} { error "kvco: both points at $v1 V" }
    return [expr {($f2 - $f1) / double($v2 - $v1)}]
}

# Leeson's L(fm), linear, with the flicker corner as a factor
proc leeson::leeson {factor temp power f0 q fm corner} {
    variable boltzmann
    positive leeson factor $factor temp $temp power $power f0 $f0 q $q fm $fm
    if {![number $corner] || $corner < 0} { error "leeson: corner '$corner'" }
    set resonator [expr {$f0 / (2.0 * $q * $fm)}]
    return [expr {2.0 * $factor * $boltzmann * $temp / $power \
        * (1.0 + $resonator * $resonator) * (1.0 + $corner / $fm)}]
}

# Narrowband FM of the tuning input: S_phi = Kvco^2 Sv / fm^2 and L = S_phi / 2
proc leeson::fm_noise {kvco density fm} {
    positive fm_noise density $density fm $fm
    if {![number $kvco]} { error "fm_noise: kvco '$kvco'" }
    return [expr {$kvco * $kvco * $density / (2.0 * $fm * $fm)}]
}

proc leeson::dbc {value} {
    positive dbc value $value
    return [expr {10.0 * log10($value)}]
}

# A finite number: Tcl reads nan and inf as doubles, and ngspice prints them
proc leeson::number {value} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

proc leeson::positive {caller args} {
    foreach {name value} $args {
        if {![number $value] || $value <= 0} {
            error "$caller: $name is '$value', not a positive number"
        }
    }
}
