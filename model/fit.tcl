# ------------------------------------------------------------------------------
# fit.tcl  fit of the vco12 model to transistor points
# ------------------------------------------------------------------------------
#
# Units throughout are nH, fF, V and GHz, with residuals in MHz. A point is
# a dict with code, vtune and freq (and swing in mVpp and cm in V where the
# grid deck read them). The varactor law is
#   Cv = cv_mid + cv_span / 2 * tanh((vtune - v_mid) / v_width)
# and C0 and cv_mid enter the frequency only as their sum. The fit
# therefore holds cv_mid at cv_span / 2, which counts the varactor's lower
# end in C0.

namespace eval model {
    variable names      {c0_ff cs_ff cv_span_ff v_mid_v v_width_v}
    variable max_points 12
    variable forbidden  {code 3 vtune 0.55}

    # a fit whose rms exceeds this share of the mean frequency has failed
    variable rms_limit  0.005
    variable iterations 200
}

# ------------------------------------------------------------------ model law

proc model::capacitance {params code vtune} {
    dict with params {}
    set cv_mid [expr {$cv_span_ff / 2.0}]
    return [expr {$c0_ff + $code * $cs_ff + $cv_mid
                  + $cv_span_ff / 2.0 * tanh(($vtune - $v_mid_v) / $v_width_v)}]
}

proc model::frequency {params code vtune} {
    set total [capacitance $params $code $vtune]
    if {!($total > 0)} {
        error "tank capacitance $total fF at code $code, VTUNE $vtune is not positive"
    }
    set l_nh [dict get $params l_nh]
    return [expr {1e3 / (2 * acos(-1) * sqrt($l_nh * $total))}]
}

# Partial derivatives of the frequency in MHz by each fitted parameter.
proc model::gradient {params code vtune} {
    dict with params {}
    set total [capacitance $params $code $vtune]
    set freq_mhz [expr {1e3 * [frequency $params $code $vtune]}]
    set by_c [expr {-$freq_mhz / (2.0 * $total)}]
    set u [expr {($vtune - $v_mid_v) / $v_width_v}]
    set slope [expr {$cv_span_ff / 2.0 / pow(cosh($u), 2)}]
    return [list \
        $by_c \
        [expr {$by_c * $code}] \
        [expr {$by_c * (1 + tanh($u)) / 2.0}] \
        [expr {$by_c * -$slope / $v_width_v}] \
        [expr {$by_c * -$slope * $u / $v_width_v}]]
}

# ------------------------------------------------------------------ grid

# The fit must not see the comparison point, and needs three or more
# VTUNE levels on at least two codes to pin the C-V law.
proc model::check_grid {points} {
    variable max_points
    variable forbidden
    set count [llength $points]
    if {$count > $max_points} {
        error "grid holds $count points, more than $max_points"
    }
    set levels [dict create]
    foreach point $points {
        set code  [dict get $point code]
        set vtune [dict get $point vtune]
        if {$code == [dict get $forbidden code]} {
            error "grid holds ADCW [dict get $forbidden code], the comparison code"
        }
        if {abs($vtune - [dict get $forbidden vtune]) < 1e-6} {
            error "grid holds VTUNE [dict get $forbidden vtune] V, the comparison level"
        }
        dict lappend levels $code $vtune
    }
    set rich 0
    dict for {code list} $levels {
        if {[llength [lsort -unique -real $list]] >= 3} { incr rich }
    }
    if {$rich < 2} {
        error "grid has three or more VTUNE levels on $rich codes, not two"
    }
    return $count
}

# ------------------------------------------------------------------ deck output

# Read the lines "grid: index code vtune freq_ghz swing_mvpp cm_v" of a
# grid run. Every such line must parse, every point must be measured and
# the points must come in order.
proc model::read_grid {text expected} {
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match grid:* $line]} { continue }
        set fields [lrange [split [regsub -all {\s+} $line " "] " "] 1 end]
        if {[llength $fields] != 6} {
            error "unparsed line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "unparsed line '$line'"
            }
        }
        lassign $fields index code vtune freq swing cm
        if {$index != [llength $points]} {
            error "point $index out of order in '$line'"
        }
        if {!($freq > 0) || !($swing > 0) || !($cm > 0)} {
            error "point $index (code $code, VTUNE $vtune V) not measured"
        }
        lappend points [dict create code [expr {int($code)}] vtune $vtune \
            freq $freq swing $swing cm $cm]
    }
    if {[llength $points] != $expected} {
        error "[llength $points] of $expected points read"
    }
    return $points
}

# Read the line "model: freq_ghz swing_mvpp law_ghz leeson_dbc" of the
# model deck, which must come exactly once.
proc model::read_model {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match model:* [string trim $line]]} { continue }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 4} { error "unparsed line '$line'" }
        foreach field $fields {
            if {![string is double -strict $field]} { error "unparsed line '$line'" }
        }
        lappend found $fields
    }
    if {[llength $found] != 1} {
        error "the model deck gave [llength $found] results, not one"
    }
    lassign [lindex $found 0] freq swing target leeson
    if {!($freq > 0) || !($swing > 0)} {
        error "the model did not oscillate"
    }
    return [dict create freq $freq swing $swing target $target leeson $leeson]
}

# ------------------------------------------------------------------ linear algebra

# Solve a small dense system by elimination with partial pivoting. The
# matrix is scaled to unit diagonal first, so the pivot test reads as a
# loss of rank whatever the parameters' units.
proc model::solve {matrix vector} {
    set size [llength $vector]
    set scale {}
    for {set i 0} {$i < $size} {incr i} {
        set diagonal [lindex $matrix $i $i]
        if {!($diagonal > 0)} {
            error "singular fit: parameter [lindex $model::names $i] has no effect on the grid"
        }
        lappend scale [expr {1.0 / sqrt($diagonal)}]
    }
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {[lindex $matrix $i $j] * [lindex $scale $i] * [lindex $scale $j]}]
        }
        lappend row [expr {[lindex $vector $i] * [lindex $scale $i]}]
        lappend rows $row
    }

    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $best $column])} {
                set best $i
            }
        }
        if {abs([lindex $rows $best $column]) < 1e-10} {
            error "singular fit: the grid does not pin [lindex $model::names $column]"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $best]
        lset rows $best $swap
        set pivot [lindex $rows $column $column]
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $rows $i $column] / $pivot}]
            for {set j $column} {$j <= $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }

    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $rows $i $i]}]
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $result $i] * [lindex $scale $i]}]
    }
    return $solution
}

# Normal equations of a Jacobian (one row a point) and residuals.
proc model::normal {jacobian residuals} {
    set size [llength [lindex $jacobian 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach gradient $jacobian {
                set sum [expr {$sum + [lindex $gradient $i] * [lindex $gradient $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach gradient $jacobian residual $residuals {
            set sum [expr {$sum + [lindex $gradient $i] * $residual}]
        }
        lappend vector $sum
    }
    return [list $matrix $vector]
}

# ------------------------------------------------------------------ fit

# Residuals in MHz and their sum of squares; an unphysical set costs Inf.
proc model::residuals {params points} {
    if {!([dict get $params v_width_v] > 0)} { return [list {} Inf] }
    set list {}
    set cost 0.0
    foreach point $points {
        if {[catch {frequency $params [dict get $point code] [dict get $point vtune]} freq]} {
            return [list {} Inf]
        }
        set residual [expr {1e3 * ([dict get $point freq] - $freq)}]
        lappend list $residual
        set cost [expr {$cost + $residual * $residual}]
    }
    return [list $list $cost]
}

# Linear start: for a fixed centre and width, C0, Cs and the span follow
# from the capacitances by least squares. The best of a few centres and
# widths starts the Levenberg-Marquardt search.
proc model::start {points l_nh} {
    set best {}
    set best_cost Inf
    foreach v_mid {0.3 0.55 0.8} {
        foreach v_width {0.1 0.25 0.5} {
            set rows {}
            set targets {}
            foreach point $points {
                set freq [dict get $point freq]
                set u [expr {([dict get $point vtune] - $v_mid) / $v_width}]
                lappend rows [list 1.0 [dict get $point code] [expr {(1 + tanh($u)) / 2.0}]]
                lappend targets [expr {1e6 / (pow(2 * acos(-1) * $freq, 2) * $l_nh)}]
            }
            lassign [normal $rows $targets] matrix vector
            if {[catch {solve $matrix $vector} solution]} {
                set failure $solution
                continue
            }
            lassign $solution c0 cs span
            set params [dict create l_nh $l_nh c0_ff $c0 cs_ff $cs \
                cv_span_ff $span v_mid_v $v_mid v_width_v $v_width]
            lassign [residuals $params $points] list cost
            if {$cost < $best_cost} {
                set best $params
                set best_cost $cost
            }
        }
    }
    if {$best eq "" && [info exists failure]} {
        error $failure
    }
    if {$best eq ""} {
        error "no start of the fit gives a positive tank capacitance"
    }
    return $best
}

# Levenberg-Marquardt fit of the points at a fixed inductance. Returns the
# parameters with cv_mid_ff, the rms residual in MHz and the iterations.
proc model::fit {points l_nh} {
    variable names
    variable rms_limit
    variable iterations
    set count [llength $points]
    if {$count <= [llength $names]} {
        error "$count points read, too few for [llength $names] parameters"
    }

    # A C-V centre outside the grid's VTUNE levels is not pinned by them:
    # the tail alone trades centre against span. At fast_hot the step lies
    # near 0.1 V, so the centre is held within the levels.
    set levels [lsort -real [lmap point $points {dict get $point vtune}]]
    set lowest  [lindex $levels 0]
    set highest [lindex $levels end]
    set held    [lsearch $names v_mid_v]

    set params [start $points $l_nh]
    lassign [residuals $params $points] list cost
    set damping 1e-3
    set converged 0
    for {set step 1} {$step <= $iterations} {incr step} {
        set jacobian {}
        foreach point $points {
            lappend jacobian [gradient $params [dict get $point code] [dict get $point vtune]]
        }
        lassign [normal $jacobian $list] matrix vector

        # The grid must pin every parameter at the start. A search that
        # later loses rank (a tanh run to a step, say) stops where it is
        # and is judged by its residual.
        if {$step == 1} {
            solve $matrix $vector
        }

        set accepted 0
        while {$damping < 1e12} {
            set damped $matrix
            for {set i 0} {$i < [llength $names]} {incr i} {
                lset damped $i $i [expr {[lindex $matrix $i $i] * (1 + $damping)}]
            }
            if {[catch {solve $damped $vector} delta]} {
                break
            }

            # a centre held at a level and pushed beyond it stays put, and
            # the others take the step without it
            set centre [dict get $params v_mid_v]
            set push [lindex $delta $held]
            if {($centre <= $lowest && $push < 0) || ($centre >= $highest && $push > 0)} {
                set reduced $damped
                set rhs $vector
                for {set i 0} {$i < [llength $names]} {incr i} {
                    lset reduced $held $i 0.0
                    lset reduced $i $held 0.0
                }
                lset reduced $held $held 1.0
                lset rhs $held 0.0
                if {[catch {solve $reduced $rhs} delta]} {
                    break
                }
            }
            set trial $params
            foreach name $names change $delta {
                dict set trial $name [expr {[dict get $params $name] + $change}]
            }
            dict set trial v_mid_v [expr {min(max([dict get $trial v_mid_v], $lowest), $highest)}]
            lassign [residuals $trial $points] trial_list trial_cost
            if {$trial_cost <= $cost} {
                set accepted 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$accepted} {
            set converged 1
            break
        }
        set gain [expr {$cost - $trial_cost}]
        set params $trial
        set list $trial_list
        set cost $trial_cost
        set damping [expr {max($damping / 10, 1e-12)}]
        if {$gain <= 1e-12 * max($cost, 1e-6)} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "fit did not converge in $iterations iterations"
    }

    set rms [expr {sqrt($cost / $count)}]
    set mean 0.0
    foreach point $points { set mean [expr {$mean + [dict get $point freq] / $count}] }
    if {$rms > $rms_limit * $mean * 1e3} {
        error [format "fit failed: rms residual %.1f MHz over %.1f MHz" \
            $rms [expr {$rms_limit * $mean * 1e3}]]
    }
    dict set params cv_mid_ff [expr {[dict get $params cv_span_ff] / 2.0}]
    set centre [dict get $params v_mid_v]
    dict set params centre_held [expr {abs($centre - $lowest) < 1e-9 || abs($centre - $highest) < 1e-9}]
    dict set params rms_mhz $rms
    dict set params iterations $step
    return $params
}

# Mean differential swing in Vpp and output common mode in V.
proc model::output {points} {
    set count [llength $points]
    if {$count == 0} { error "no points for the output swing" }
    set swing 0.0
    set cm 0.0
    foreach point $points {
        set swing [expr {$swing + [dict get $point swing] / 1e3 / $count}]
        set cm    [expr {$cm + [dict get $point cm] / $count}]
    }
    return [dict create amp_vpp $swing out_cm_v $cm]
}

# Inductance of one half of the line from the tank model's lhalf.
proc model::line_inductance {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+lhalf\s*=\s*([0-9.eE+-]+)n\s*$} $text -> value]} {
        error "no '.param lhalf = ...n' line in $path"
    }
    return $value
}
