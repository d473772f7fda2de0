# ------------------------------------------------------------------------------
# model.tcl  fit of the Verilog-A model and its agreement
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root scripts ngspice.tcl]

namespace eval bench {
    # Code and VTUNE of each grid point. ADCW 2 and 4 flank the comparison
    # code with four levels each, which pin the C-V step (near 0.25 V);
    # ADCW 1 and 5 widen the code range. ADCW 3 and VTUNE 0.55 V are kept
    # for the comparison, which runs as the last point of the same deck.
    variable grid {
        2 0.10   2 0.30   2 0.45   2 0.80
        4 0.20   4 0.40   4 0.65   4 1.00
        1 0.60   5 0.35
    }
    variable compare_code  3
    variable compare_vtune 0.55
    variable cload         40f
    variable periods       20
}

proc bench::fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------ transistors

proc bench::transistor_deck {dir} {
    global root env
    variable grid
    variable compare_code
    variable compare_vtune

    set rf_part [ngspice::rf_part $root $dir]

    set codes {}
    set levels {}
    foreach {code vtune} $grid {
        lappend codes $code
        lappend levels $vtune
    }
    lappend codes $compare_code
    lappend levels $compare_vtune

    set deck [file join $dir grid.sp]
    write_file $deck [string map [list \
        @HEADER@  $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) \
        @RFPART@  $rf_part \
        @CODES@   $codes \
        @LEVELS@  $levels] [read_file [file join $root benches model_grid.spice]]]
    return $deck
}

# ------------------------------------------------------------------ model

proc bench::model_deck {dir params amplitude osdi} {
    global env
    variable compare_code
    variable compare_vtune
    variable cload
    variable periods

    set bits {}
    foreach bit {0 1 2} {
        lappend bits [expr {($compare_code >> $bit) & 1 ? "{vdd}" : "0"}]
    }
    set finish [expr {$periods + 1}]
    set deck [file join $dir model.sp]
    write_file $deck [format {vco12 model at ADCW %d and VTUNE %s V
.include %s

.model vco12_fit vco12
+ l_h=%.6e c0_f=%.6e cs_f=%.6e
+ cv_mid_f=%.6e cv_span_f=%.6e v_mid_v=%.6f v_width_v=%.6f
+ amp_vpp=%.6f out_cm_v=%.6f cload_f=%s

vdd    vdd    0  {vdd}
vtune  vtune  0  %s
vadcw0 adcw0  0  %s
vadcw1 adcw1  0  %s
vadcw2 adcw2  0  %s
nvco   outp outn vtune adcw0 adcw1 adcw2 vdd 0 vco12_fit
xloadp outp 0 cparasitic c=%s
xloadn outn 0 cparasitic c=%s

.control
pre_osdi %s
set num_threads=1
save v(outp) v(outn)
option method=trap
tran 1p 4n 0 0.5p
let diff = v(outp) - v(outn)
let onset = -1
let finish = -1
let outmax = -1
let outmin = 1
meas tran onset when diff=0 rise=1 from=2n
meas tran finish when diff=0 rise=%d from=2n
if finish > onset
  meas tran outmax max diff from=onset to=finish
  meas tran outmin min diff from=onset to=finish
  let freq = %d / (finish - onset) / 1e9
  let swing = (outmax - outmin) * 1000
  let target = @nvco[freq_hz] / 1e9
  let leeson = @nvco[pn_dbc]
  echo "model: $&freq $&swing $&target $&leeson"
end
.endc

.end
} $compare_code $compare_vtune $env(SIGNOFF_HEADER) \
        [expr {[dict get $params l_nh] * 1e-9}] \
        [expr {[dict get $params c0_ff] * 1e-15}] \
        [expr {[dict get $params cs_ff] * 1e-15}] \
        [expr {[dict get $params cv_mid_ff] * 1e-15}] \
        [expr {[dict get $params cv_span_ff] * 1e-15}] \
        [dict get $params v_mid_v] [dict get $params v_width_v] \
        [dict get $amplitude amp_vpp] [dict get $amplitude out_cm_v] $cload \
        $compare_vtune {*}$bits $cload $cload $osdi $finish $periods]
    return $deck
}

# ------------------------------------------------------------------ run

proc bench::run {} {
    global root env
    variable grid
    variable compare_code
    variable compare_vtune

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    set osdi [file join $root build model vco12.osdi]
    if {![file exists $osdi]} { error "$osdi is missing (make model)" }
    cd $dir

    # grid rules first, so that a bad grid costs no simulation
    set planned {}
    foreach {code vtune} $grid {
        lappend planned [dict create code $code vtune $vtune]
    }
    set count [model::check_grid $planned]

    # transistors
    set text [ngspice::run [transistor_deck $dir]]
    set points [model::read_grid $text [expr {$count + 1}]]
    set reference [lindex $points end]
    set points [lrange $points 0 end-1]

    # fit
    set l_nh [model::line_inductance [file join $root spice tank_line.spice]]
    set params [model::fit $points $l_nh]
    set amplitude [model::output $points]
    foreach point $points {
        set code  [dict get $point code]
        set vtune [dict get $point vtune]
        puts [format "grid point: ADCW %d, VTUNE %.2f V, transistors %.4f GHz, fit %.4f GHz, %.1f mVpp" \
            $code $vtune [dict get $point freq] [model::frequency $params $code $vtune] \
            [dict get $point swing]]
    }

    if {[dict get $params centre_held]} {
        puts [format "fit note: the C-V centre is held at the grid's VTUNE level %.2f V" \
            [dict get $params v_mid_v]]
    }

    # model
    set result [model::read_model [ngspice::run [model_deck $dir $params $amplitude $osdi]]]
    set f_model [dict get $result freq]
    set f_transistor [dict get $reference freq]
    puts [format "model deck: %.4f GHz from its law, %.1f mVpp, Leeson estimate %.1f dBc/Hz with the default terms" \
        [dict get $result target] [dict get $result swing] [dict get $result leeson]]

    # figures
    puts [format "freq_err_pct = %.4f" [expr {100 * abs($f_model - $f_transistor) / $f_transistor}]]
    puts [format "f_model_ghz = %.4f" $f_model]
    puts [format "f_transistor_ghz = %.4f" $f_transistor]
    puts [format "l_nh = %.4f" $l_nh]
    foreach name {c0_ff cs_ff cv_mid_ff cv_span_ff} {
        puts [format "%s = %.2f" $name [dict get $params $name]]
    }
    puts [format "v_mid_v = %.4f" [dict get $params v_mid_v]]
    puts [format "v_width_v = %.4f" [dict get $params v_width_v]]
    puts [format "amp_vpp = %.4f" [dict get $amplitude amp_vpp]]
    puts [format "out_cm_v = %.4f" [dict get $amplitude out_cm_v]]
    puts [format "fit_rms_mhz = %.2f" [dict get $params rms_mhz]]
}

if {[catch {bench::run} message]} {
    bench::fail $message
}
