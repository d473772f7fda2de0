# ------------------------------------------------------------------------------
# crossings_test.tcl  tests of the crossing figures and judgement
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases crossings]
source [file join $here .. scripts crossings.tcl]

source [file join $here check.tcl]

proc case {name} {
    global cases
    return [crossings::read_file [file join $cases $name]]
}

set limits [list [case limits.toml]]
set hot_low  {name ss_bcs_hot_low  vdd 1.08 temp 125}
set cold_low {name ss_bcs_cold_low vdd 1.08 temp -40}

# ------------------------------------------------------------------ figures

proc printed {name bench corner} {
    lassign [crossings::figures [case $name] $bench $corner] values more
    return $values
}

check "figures read by name" {
    set values [printed tune_ok.txt tune ss_bcs_hot_low]
    list [dict get $values f_low_ghz] [dict get $values f_high_ghz] [dict get $values swing_min_mvpp]
} {{11.71 11.71} {12.95 12.95} {512.3 512.3}}

check "every figure of the line" {
    dict size [printed tune_ok.txt tune ss_bcs_hot_low]
} 7

check "range read least first" {
    dict get [printed tune_long.txt tune ss_bcs_hot_low] tankmin
} {-1.0363 -0.83955}

check "figures left off are counted" {
    lindex [crossings::figures [case tune_long.txt] tune ss_bcs_hot_low] 1
} 6

check "another corner's line is not taken" {
    crossings::figures [case tune_other_corner.txt] tune ss_bcs_hot_low
} {error: tune at ss_bcs_hot_low printed no figures}

check "another bench's line is not taken" {
    crossings::figures [case tune_ok.txt] tail ss_bcs_hot_low
} {error: tail at ss_bcs_hot_low printed no figures}

check "garbled value fails" {
    crossings::figures [case tune_garbled.txt] tune ss_bcs_hot_low
} {error: *f_low_ghz is '11.7l', not a number}

check "backward range fails" {
    crossings::figures "tune c: f_low_ghz=11.9..11.5" tune c
} {error: *runs backwards}

check "two figure lines fail" {
    crossings::figures [case tune_twice.txt] tune ss_bcs_hot_low
} {error: *two figure lines}

check "failed run has no figures" {
    crossings::figures [case tail_error.txt] tail ss_bcs_cold_low
} {error: *printed no figures}

check "log figures, other lines passed over" {
    set values [crossings::log_figures [case tune_long_run.log]]
    list [dict get $values monotonic] [dict get $values swing_min_mvpp] [dict exists $values onset]
} {{1 1} {564.386 564.386} 0}

check "log figure printed twice keeps its range, both orders" {
    list [dict get [crossings::log_figures "a = 2\na = 5\n"] a] \
         [dict get [crossings::log_figures "a = 5\na = 2\n"] a]
} {{2 5} {2 5}}

# ------------------------------------------------------------------ limits

check "rows of a bench, stretch left out" {
    lmap row [crossings::rows $limits tune] {dict get $row name}
} {tuning_low tuning_high}

check "inline table and list read" {
    set row [lindex [crossings::rows $limits tail] 0]
    list [dict get $row at] [lindex [crossings::rows $limits idd] 0 end-2]
} {{vdd 1.08 temp -40} typical}

check "unclosed array fails" {
    crossings::toml_tables "\[\[spec\]\]\nname = \"x\"\ncorners = \[\"a\",\n" spec
} {error: unclosed*}

# ------------------------------------------------------------------ judgement

set low  [lindex [crossings::rows $limits tune] 0]
set high [lindex [crossings::rows $limits tune] 1]
set mask [lindex [crossings::rows $limits selftest] 0]

check "max met and missed" {
    list [crossings::judge $low 11.59] [crossings::judge $low 11.61]
} {pass FAIL}

check "min met and missed" {
    list [crossings::judge $high 12.41] [crossings::judge $high 12.39]
} {pass FAIL}

check "range judged at both ends" {
    list [crossings::judge $mask {255 255}] [crossings::judge $mask {254 255}] [crossings::judge $mask {255 256}]
} {pass FAIL FAIL}

check "exact value on both sides" {
    list [crossings::judge $mask 255] [crossings::judge $mask 254] [crossings::judge $mask 256]
} {pass FAIL FAIL}

check "at row binds only at its supply and temperature" {
    set row [lindex [crossings::rows $limits tail] 0]
    list [crossings::binds $row $cold_low] [crossings::binds $row $hot_low]
} {1 0}

check "corners row does not bind at a crossing" {
    crossings::binds [lindex [crossings::rows $limits idd] 0] $cold_low
} 0

check "limit text" {
    list [crossings::limit_text $low] [crossings::limit_text $high] [crossings::limit_text $mask]
} {{at most 11.6 GHz} {at least 12.4 GHz} 255}

# ------------------------------------------------------------------ table rows

check "table rows of a run" {
    crossings::results "core and buffer" tune $hot_low [crossings::rows $limits tune] [case tune_ok.txt] ""
} {{{core and buffer} tune ss_bcs_hot_low f_low_ghz 11.71 {at most 11.6 GHz} FAIL} {{core and buffer} tune ss_bcs_hot_low f_high_ghz 12.95 {at least 12.4 GHz} pass}}

check "figure left off the line is read from the log" {
    set rows [list {name band_order figure tune.monotonic min 1} {name swing figure tune.swing_min_mvpp min 600}]
    lmap row [crossings::results "core and buffer" tune $hot_low $rows [case tune_long.txt] [case tune_long_run.log]] {
        lrange $row 4 end
    }
} {{1 {at least 1} pass} {564.386 {at least 600} FAIL}}

check "missing figure fails" {
    lindex [crossings::results "tail mirror" tail $cold_low [crossings::rows $limits tail] [case tail_error.txt] ""] 0 end
} {FAIL, no figure}

check "row not bound is marked" {
    lindex [crossings::results "tail mirror" tail $hot_low [crossings::rows $limits tail] \
        "tail ss_bcs_hot_low: sat_margin_mv=-12.5" ""] 0
} {{tail mirror} tail ss_bcs_hot_low sat_margin_mv -12.5 {at least 0 mV (at 1.08 V, -40 C only)} {not bound}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
