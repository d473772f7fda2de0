# ------------------------------------------------------------------------------
# model_test.tcl  tests of the model fit
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join $here .. model fit.tcl]

source [file join $here check.tcl]

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

set truth [dict create l_nh 0.2094 c0_ff 730 cs_ff 29.5 cv_span_ff 48 \
    v_mid_v 0.27 v_width_v 0.14]

# The bench's own grid, with frequencies from known parameters.
proc synthetic {params grid} {
    set points {}
    foreach {code vtune} $grid {
        lappend points [dict create code $code vtune $vtune \
            freq [model::frequency $params $code $vtune] swing 800 cm 0.89]
    }
    return $points
}

set grid {
    2 0.10   2 0.30   2 0.45   2 0.80
    4 0.20   4 0.40   4 0.65   4 1.00
    1 0.60   5 0.35
}

proc fitted {params names} {
    lmap name $names {format %.4f [dict get $params $name]}
}

# ------------------------------------------------------------------ known answers

# 0.2094 nH against 1525 fF is 8.9063 GHz, as the compiled model reports
check "frequency of a known tank" {
    format %.4f [model::frequency {l_nh 0.2094 c0_ff 1525 cs_ff 0 cv_span_ff 0 v_mid_v 0.5 v_width_v 0.1} 0 0.5]
} "8.9063"

check "one group and the varactor's span add" {
    set params {l_nh 1 c0_ff 100 cs_ff 10 cv_span_ff 40 v_mid_v 0.5 v_width_v 0.1}
    list [format %.3f [model::capacitance $params 3 0.5]] \
        [format %.3f [model::capacitance $params 0 5]] \
        [format %.3f [model::capacitance $params 0 -5]]
} "150.000 140.000 100.000"

check "known parameters recovered" {
    set result [model::fit [synthetic $truth $grid] 0.2094]
    concat [fitted $result {c0_ff cs_ff cv_span_ff cv_mid_ff v_mid_v v_width_v}] \
        [expr {[dict get $result rms_mhz] < 1e-3}]
} "730.0000 29.5000 48.0000 24.0000 0.2700 0.1400 1"

check "a second set recovered from a cold start" {
    set other [dict create l_nh 0.25 c0_ff 600 cs_ff 35 cv_span_ff 80 v_mid_v 0.6 v_width_v 0.3]
    fitted [model::fit [synthetic $other $grid] 0.25] {c0_ff cs_ff cv_span_ff v_mid_v v_width_v}
} "600.0000 35.0000 80.0000 0.6000 0.3000"

check "comparison point from the fit" {
    format %.4f [model::frequency [model::fit [synthetic $truth $grid] 0.2094] 3 0.55]
} [format %.4f [model::frequency $truth 3 0.55]]

check "centre below the levels held at the lowest" {
    set low [dict create l_nh 0.2094 c0_ff 690 cs_ff 26 cv_span_ff 70 v_mid_v 0.0 v_width_v 0.2]
    set result [model::fit [synthetic $low $grid] 0.2094]
    list [format %.4f [dict get $result v_mid_v]] [dict get $result centre_held] \
        [format %.3f [model::frequency $result 3 0.55]] [format %.3f [model::frequency $low 3 0.55]]
} "0.1000 1 12.017 12.017"

check "centre within the levels not held" {
    dict get [model::fit [synthetic $truth $grid] 0.2094] centre_held
} "0"

check "output swing and common mode averaged" {
    set points [list {swing 700 cm 0.8} {swing 900 cm 1.0}]
    set result [model::output $points]
    list [dict get $result amp_vpp] [dict get $result out_cm_v]
} "0.8 0.9"

check "line inductance from the tank model" {
    model::line_inductance [file join $here .. spice tank_line.spice]
} "0.2244"

check "grid points read in order" {
    lmap point [model::read_grid [read_case grid_good.log] 3] {
        list [dict get $point code] [dict get $point vtune] [dict get $point freq]
    }
} "{2 0.1 12.3471} {4 0.65 11.6201} {3 0.55 11.826}"

check "model deck result read" {
    dict get [model::read_model [read_case model_good.log]] freq
} "11.8166"

# ------------------------------------------------------------------ wrong data

check "a point at twice its frequency fails the fit" {
    set points [synthetic $truth $grid]
    lset points 5 [dict replace [lindex $points 5] freq [expr {2 * [dict get [lindex $points 5] freq]}]]
    model::fit $points 0.2094
} "error: fit failed: rms residual *"

check "a point at half its frequency fails the fit" {
    set points [synthetic $truth $grid]
    lset points 2 [dict replace [lindex $points 2] freq [expr {[dict get [lindex $points 2] freq] / 2}]]
    model::fit $points 0.2094
} "error: fit failed: rms residual *"

check "one code is a singular grid" {
    model::fit [synthetic $truth {2 0.1 2 0.3 2 0.45 2 0.8 2 0.2 2 1.0}] 0.2094
} "error: singular fit: *"

check "one VTUNE level is a singular grid" {
    model::fit [synthetic $truth {0 0.3 1 0.3 2 0.3 4 0.3 5 0.3 6 0.3 7 0.3}] 0.2094
} "error: singular fit: *"

check "too few points refused" {
    model::fit [lrange [synthetic $truth $grid] 0 4] 0.2094
} "error: 5 points read, too few for 5 parameters"

# ------------------------------------------------------------------ grid rules

check "bench grid accepted" {
    model::check_grid [synthetic $truth $grid]
} "10"

check "ADCW 3 refused" {
    model::check_grid [synthetic $truth [concat $grid {3 0.9}]]
} "error: grid holds ADCW 3, the comparison code"

check "VTUNE 0.55 V refused" {
    model::check_grid [synthetic $truth [concat $grid {6 0.55}]]
} "error: grid holds VTUNE 0.55 V, the comparison level"

check "thirteen points refused" {
    model::check_grid [synthetic $truth [concat $grid {0 0.2 6 0.7 7 0.9}]]
} "error: grid holds 13 points, more than 12"

check "three levels on one code refused" {
    model::check_grid [synthetic $truth {2 0.1 2 0.3 2 0.8 4 0.2 4 0.4 4 0.4 5 0.3}]
} "error: grid has three or more VTUNE levels on 1 codes, not two"

# ------------------------------------------------------------------ bad input

check "garbled grid line refused" {
    model::read_grid [read_case grid_garbled.log] 3
} "error: unparsed line 'grid: 1 4 0.65 11.62O1 794.018 0.888646'"

check "short grid line refused" {
    model::read_grid [read_case grid_truncated.log] 3
} "error: unparsed line 'grid: 1 4 0.65 11.6201 794.018'"

check "missing point refused" {
    model::read_grid [read_case grid_short.log] 3
} "error: 2 of 3 points read"

check "unmeasured point refused" {
    model::read_grid [read_case grid_unmeasured.log] 3
} "error: point 1 (code 4, VTUNE 0.65 V) not measured"

check "points out of order refused" {
    model::read_grid [read_case grid_order.log] 3
} "error: point 3 out of order in *"

check "garbled model line refused" {
    model::read_model [read_case model_garbled.log]
} "error: unparsed line 'model: 11.8166 800.55 11.8183'"

check "silent model deck refused" {
    model::read_model [read_case model_silent.log]
} "error: the model deck gave 0 results, not one"

check "inductance not in nH refused" {
    model::line_inductance [file join $cases tank_garbled.spice]
} "error: no '.param lhalf = ...n' line in *"

check "missing tank model refused" {
    model::line_inductance [file join $cases absent.spice]
} "error: couldn't open *"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
