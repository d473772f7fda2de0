# ------------------------------------------------------------------------------
# pn_test.tcl  tests of the Leeson terms and their readers
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases pn]
source [file join $here .. scripts leeson.tcl]
source [file join $here check.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    pn_test.[pid]]
file mkdir $scratch

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} { return ok }
    return "$value, not $expected"
}

# ------------------------------------------------------------------ figures
# The case log holds a meas line, two good figures, a failed measure
# printed as -1 and a garbled number.

set handle [open [file join $cases figures.log] r]
set log [read $handle]
close $handle

check figures_read {
    set values [leeson::figures $log {freq_mid amplitude_mid}]
    list [dict get $values freq_mid] [dict get $values amplitude_mid]
} {1.1826034305e+10 8.9530120000e-01}
check figures_meas_line_ignored {leeson::figures $log gatep} {error: figure gatep not printed}
check figures_garbled {leeson::figures $log gate_mid} {error: figure gate_mid is '5.5e-01x', not a number}
check figures_twice {leeson::figures "$log\nfigure freq_mid = 1e10\n" freq_mid} {error: figure freq_mid printed twice}
check figures_nan {leeson::figures "figure density = nan\n" density} {error: figure density is 'nan', not a number}
check figures_failed_measure_kept {dict get [leeson::figures $log first_mid] first_mid} -1

# ------------------------------------------------------------------ tables

check table_read {leeson::read_table [file join $cases table.txt] 2} \
    {{1.0000000000e+10 2.0000000000e+02} {1.1000000000e+10 3.0000000000e+02} {1.2000000000e+10 2.5000000000e+02}}
check table_garbled {leeson::read_table [file join $cases table_garbled.txt] 2} {error: *is not a number}
check table_short_row {leeson::read_table [file join $cases table_short_row.txt] 2} {error: *1 columns, expected 2}
check table_missing {leeson::read_table [file join $cases no_such_table.txt] 2} {error: couldn't open*}
check table_empty {leeson::read_table [write_case empty.txt ""] 2} {error: *fewer than two rows}

# ------------------------------------------------------------------ tank Q
# An ideal parallel RLC: R 300 ohm, resonance 12 GHz, Q 10, so C = Q / (2 pi
# f R) and L = R / (2 pi f Q). The -3 dB width of a parallel RLC is exactly
# 1 / (2 pi R C).

proc rlc_sweep {r f q first last points} {
    set pi [expr {acos(-1)}]
    set c [expr {$q / (2 * $pi * $f * $r)}]
    set l [expr {$r / (2 * $pi * $f * $q)}]
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        set x [expr {$first + ($last - $first) * $k / ($points - 1.0)}]
        set w [expr {2 * $pi * $x}]
        set b [expr {$w * $c - 1.0 / ($w * $l)}]
        lappend rows [list $x [expr {1.0 / sqrt(1.0 / ($r * $r) + $b * $b)}]]
    }
    return $rows
}

set tank [leeson::tank_q [rlc_sweep 300 12e9 10 6e9 18e9 1201]]
check tank_q    {near [dict get $tank q] 10 0.005} ok
check tank_rp   {near [dict get $tank rp] 300 0.001} ok
check tank_fres {near [dict get $tank f_res] 12e9 0.001} ok
set tank [leeson::tank_q [rlc_sweep 150 12e9 20 6e9 18e9 1201]]
check tank_q_high {near [dict get $tank q] 20 0.01} ok
check tank_rp_low {near [dict get $tank rp] 150 0.001} ok
check tank_edge_peak {leeson::tank_q [rlc_sweep 300 12e9 10 12.5e9 18e9 201]} \
    {error: tank sweep: the -3 dB points lie outside the sweep}
check tank_narrow {leeson::tank_q [rlc_sweep 300 12e9 10 11.8e9 12.2e9 41]} \
    {error: tank sweep: the -3 dB points lie outside the sweep}
check tank_order {leeson::tank_q [lreverse [rlc_sweep 300 12e9 10 6e9 18e9 101]]} \
    {error: tank sweep: frequency does not rise*}
check tank_two_points {leeson::tank_q {{1e9 1} {2e9 2}}} {error: tank sweep: fewer than three points}

# ------------------------------------------------------------------ raw noise data
# Three points at a gain (onoise over inoise) of 2 ohm. xm1 gives 3e-11,
# 6e-11 and 9e-11 V/rtHz at the output and xm2 4e-11, 8e-11 and 1.2e-10,
# so the sum referred to the input is 6.25e-22, 2.5e-21 and 5.625e-21
# A^2/Hz. A name with spaces and a name given twice stand beside them.

set names {
    frequency inoise_spectrum onoise_spectrum
    onoise_n.x1.xcore.xm1.nsg13_lv_nmos
    onoise_n.x1.xcore.xm1.nsg13_lv_nmos_flicker
    onoise_n.x1.xcore.xm1.nsg13_lv_nmos_flicker
    onoise_n.x1.xcore.xm2.nsg13_lv_nmos
    {onoise_n.x1.xr.nr1_body 1/f noise}
    onoise_n.x1.xbuf.xm1.nsg13_lv_nmos
}
set rows {
    {1e3 1e-11 2e-11 3e-11 1e-12 1e-12 4e-11   5e-12 6e-12}
    {1e4 2e-11 4e-11 6e-11 2e-12 2e-12 8e-11   5e-12 6e-12}
    {1e5 3e-11 6e-11 9e-11 3e-12 3e-12 1.2e-10 5e-12 6e-12}
}
set raw "Title: pn baseband case\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
append raw "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
set index 0
foreach name $names {
    append raw "\t$index\t$name\tvoltage-density\n"
    incr index
}
append raw "Values:\n"
set point 0
foreach row $rows {
    append raw " $point"
    foreach value $row { append raw [format "\t%.10e\n" $value] }
    append raw "\n"
    incr point
}
set good [write_case baseband.raw $raw]

check raw_names {
    set waves [raw::read $good]
    list [dict exists $waves {onoise_n.x1.xr.nr1_body 1/f noise}] \
        [dict exists $waves onoise_n.x1.xcore.xm1.nsg13_lv_nmos_flicker#2] [dict size $waves]
} {1 1 9}
check raw_garbled {raw::read [write_case garbled.raw [string map {6.0000000000e-11 6.0O00000000e-11} $raw]]} \
    {error: *'6.0O00000000e-11' is not a number}
check raw_short {raw::read [write_case short.raw [string map {"No. Points: 3" "No. Points: 4"} $raw]]} \
    {error: *expected 40 numbers, read 30}
check raw_complex {raw::read [write_case complex.raw [string map {"Flags: real" "Flags: complex"} $raw]]} \
    {error: *complex data, expected real}
check raw_not_raw {raw::read [write_case text.raw "figure points = 36\n"]} {error: *no variable count}

check referred_sum {
    lassign [leeson::referred [raw::read $good] n.x1.xcore.*.nsg13_lv_nmos] frequencies sums count
    list [lmap f $frequencies {expr {int($f)}}] $count [near [lindex $sums 0] 6.25e-22 1e-9] [near [lindex $sums 1] 2.5e-21 1e-9] \
        [near [lindex $sums 2] 5.625e-21 1e-9]
} {{1000 10000 100000} 2 ok ok ok}
check referred_no_device {leeson::referred [raw::read $good] n.x1.xcore.*.nsg13_hv_nmos} \
    {error: noise data: no device matches*}
check referred_twice {leeson::referred [raw::read $good] n.x1.xcore.xm1.nsg13_lv_nmos_flicker*} \
    {error: noise data: device *#2 given twice}
check referred_no_total {
    set waves [raw::read $good]
    dict unset waves inoise_spectrum
    leeson::referred $waves *
} {error: noise data: no vector inoise_spectrum}

# ------------------------------------------------------------------ flicker corner
# S = a / f + b from 100 Hz to 1 GHz: the excess over the floor meets the
# white level w near a / w.

proc flicker_sweep {a b} {
    set frequencies {}
    set densities {}
    for {set k 0} {$k <= 35} {incr k} {
        set f [expr {100 * pow(10, $k / 5.0)}]
        lappend frequencies $f
        lappend densities [expr {$a / $f + $b}]
    }
    return [list $frequencies $densities]
}

lassign [flicker_sweep 1e-16 1e-22] frequencies densities
check flicker_corner {near [leeson::flicker_corner $frequencies $densities 1e-22] 1e6 0.01} ok
check flicker_white_doubled {near [leeson::flicker_corner $frequencies $densities 2e-22] 5e5 0.01} ok
lassign [flicker_sweep 2e-16 3e-22] frequencies densities
check flicker_corner_doubled {near [leeson::flicker_corner $frequencies $densities 1e-22] 2e6 0.01} ok
check flicker_below_sweep {leeson::flicker_corner $frequencies $densities 1e-13} \
    {error: flicker: the corner lies below the sweep}
check flicker_zero_white {leeson::flicker_corner $frequencies $densities 0} \
    {error: flicker: white is '0', not a positive number}
check flicker_order {leeson::flicker_corner [lreverse $frequencies] $densities 1e-22} {error: flicker: frequency*}
check flicker_lengths {leeson::flicker_corner [lrange $frequencies 1 end] $densities 1e-22} \
    {error: flicker: need three or more points*}
check flicker_garbled {leeson::flicker_corner [lreplace $frequencies 3 3 1e4x] $densities 1e-22} \
    {error: flicker: frequency '1e4x'*}

# ------------------------------------------------------------------ noise factor and power
# 4kT at 300 K is 1.6567788e-20 J.

check noise_factor {near [leeson::noise_factor [expr {3 * 1.6567788e-20 / 500}] 500 300] 3 1e-6} ok
check noise_factor_zero {leeson::noise_factor 0 500 300} {error: noise_factor: density is '0'*}
check signal_power {near [leeson::signal_power 1.0 500] 1e-3 1e-9} ok
check signal_power_amplitude {near [leeson::signal_power 0.5 500] 2.5e-4 1e-9} ok
check signal_power_missing {leeson::signal_power {} 500} {error: signal_power: amplitude is ''*}

# ------------------------------------------------------------------ tuning gain
# Frequency falls as VTUNE rises: 12.00 GHz at 0.5 V and 11.99 GHz at 0.6 V.

check kvco_falling {near [leeson::kvco 12.00e9 0.5 11.99e9 0.6] -1e8 1e-9} ok
check kvco_points_swapped {near [leeson::kvco 11.99e9 0.6 12.00e9 0.5] -1e8 1e-9} ok
check kvco_rising {near [leeson::kvco 11.99e9 0.5 12.00e9 0.6] 1e8 1e-9} ok
check kvco_one_level {leeson::kvco 12e9 0.55 11.99e9 0.55} {error: kvco: both points at 0.55 V}
check kvco_garbled {leeson::kvco 12e9 0.5 nan 0.6} {error: kvco: 'nan' is not a number}

# ------------------------------------------------------------------ Leeson
# F 2, 300 K, 1 mW, 12 GHz, Q 10, 1 MHz: 2 F k T / Ps is 1.6567788e-17 and
# (f0 / (2 Q fm))^2 is 360000, so L is 5.964420e-12, or -112.244 dBc/Hz; a
# corner at 1 MHz doubles it to -109.234 dBc/Hz.

check leeson_white {near [leeson::leeson 2 300 1e-3 12e9 10 1e6 0] 5.964420e-12 1e-6} ok
check leeson_white_db {format %.3f [leeson::dbc [leeson::leeson 2 300 1e-3 12e9 10 1e6 0]]} -112.244
check leeson_corner_db {format %.3f [leeson::dbc [leeson::leeson 2 300 1e-3 12e9 10 1e6 1e6]]} -109.234
check leeson_q_doubled {format %.3f [leeson::dbc [leeson::leeson 2 300 1e-3 12e9 20 1e6 0]]} -118.265
check leeson_negative_corner {leeson::leeson 2 300 1e-3 12e9 10 1e6 -1} {error: leeson: corner '-1'}
check leeson_nan_q {leeson::leeson 2 300 1e-3 12e9 NaN 1e6 0} {error: leeson: q is 'NaN'*}
check leeson_no_power {leeson::leeson 2 300 0 12e9 10 1e6 0} {error: leeson: power is '0'*}

# Kvco 100 MHz/V, 1e-17 V^2/Hz at 1 MHz: 1e16 * 1e-17 / 2e12 is 5e-14,
# -133.010 dBc/Hz, whichever the sign of Kvco.

check fm_noise        {format %.3f [leeson::dbc [leeson::fm_noise 1e8 1e-17 1e6]]} -133.010
check fm_noise_sign   {format %.3f [leeson::dbc [leeson::fm_noise -1e8 1e-17 1e6]]} -133.010
check fm_noise_offset {format %.3f [leeson::dbc [leeson::fm_noise 1e8 1e-17 1e5]]} -113.010
check fm_noise_zero   {leeson::fm_noise 1e8 0 1e6} {error: fm_noise: density is '0'*}
check dbc_zero        {leeson::dbc 0} {error: dbc: value is '0'*}

file delete -force $scratch
puts "$passed passed, $failed failed"
