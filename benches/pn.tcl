# ------------------------------------------------------------------------------
# pn.tcl  Leeson phase-noise estimate of the oscillator
# ------------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis, so the figure is a Leeson estimate
# from .noise, .ac and the tank Q, not a simulated phase noise.

set root [pwd]
source [file join $root scripts leeson.tcl]
source [file join $root scripts ngspice.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "pn: $name is not set"
        exit 1
    }
}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp    [expr {$env(SIGNOFF_TEMP) + 273.15}]
cd $env(SIGNOFF_DIR)

# ------------------------------------------------------------------ settings

set code      3
set vtune     0.55
set tunestep  0.05
set offsets   {100k 1e5 1meg 1e6 10meg 1e7}
set acsweep   {1201 6g 18g}
set baseband  {dec 5 100 1g}

# ------------------------------------------------------------------ files

# ngspice reads its start-up file from the run folder: one thread and the
# kit's compiled device models
set handle [open .spiceinit w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
}
close $handle

# the RF part and its bench sources
ngspice::rf_part $root [pwd]

# ------------------------------------------------------------------ running

proc fail {message} {
    puts "pn: $message"
    exit 1
}

# Run one deck and return the figures it prints. Beyond the failures that
# every run refuses, a .noise without the sparse solver fails the bench.
proc simulate {name text figures} {
    set handle [open $name.sp w]
    puts $handle $text
    close $handle
    if {[catch {ngspice::run $name.sp} log]} {
        fail "$name: $log"
    }
    if {[regexp -line {^noise } $text] && ![string match "*Using SPARSE*" $log]} {
        fail "$name: .noise ran without the sparse solver, see $name.log"
    }
    if {[catch {leeson::figures $log $figures} values]} {
        fail "$name: $values"
    }
    return $values
}

proc deck {title enable body args} {
    global header netlist code vtune
    set text "pn $title\n.include $header\n.include $netlist\n.options sparse\n"
    append text ".param code = $code  vtune = $vtune  shiftp = 0  shiftn = 0\n"
    append text ".param en_low = $enable  en_high = $enable  en_on = 1u  test_on = 1u  clk_on = 1u\n"
    append text [join $args \n]\n
    append text ".include rf_part.spice\n\n.control\nset num_threads=1\n$body\n.endc\n.end"
    return $text
}

proc measured {name value} {
    if {$value <= 0} { fail "$name not measured" }
    return $value
}

# ------------------------------------------------------------------ rppd noise
# The kit's rppd is a subcircuit around an OSDI resistor. One of the VTUNE
# bias size, fed by a test current, must show 4kTR at its terminals.

set text "pn rppd noise\n.include $header\n.options sparse\n"
append text "xr node 0 0 rppd w=1u l=6u b=0 m=1\nitest 0 node dc 0 ac 1\n"
append text ".control\nset num_threads=1\nnoise v(node) itest lin 1 1meg 1meg\n"
append text "let r = onoise_spectrum / inoise_spectrum\n"
append text "echo \"figure rppd_ohm = \$&r\"\n"
append text "let v = onoise_spectrum\necho \"figure rppd_nv = \$&v\"\n.endc\n.end"
set rppd [simulate rppd $text {rppd_ohm rppd_nv}]
set expected [expr {sqrt(4.0 * $leeson::boltzmann * $temp * [dict get $rppd rppd_ohm])}]
set rppdratio [expr {[dict get $rppd rppd_nv] / $expected}]
if {abs($rppdratio - 1.0) > 0.05} {
    fail "an rppd of [dict get $rppd rppd_ohm] ohm shows [dict get $rppd rppd_nv] V/rtHz, not 4kTR ($expected)"
}

# ------------------------------------------------------------------ settled tank
# Three VTUNE levels as the tune bench reads them: a first run finds how far
# the running tank pulls each varactor gate, and the second starts each gate
# that far the other way. The tank noise source is off, since it would cut
# every step at 2 ps. The amplitude is read over the last two periods of the
# window, and its trend against the first period shows whether it holds.

set levels [dict create low [expr {$vtune - $tunestep}] mid $vtune high [expr {$vtune + $tunestep}]]
set body "save v(xdut.tp) v(xdut.tn) v(xdut.vgp) v(xdut.vgn)\n"
set names {}
dict for {tag level} $levels {
    append body [string map [list @tag $tag @level $level] {
* ------------------------------------------------------------------ VTUNE @level
alterparam vtune = @level
alterparam shiftp = 0
alterparam shiftn = 0
reset
alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
option method=trap
tran 1p 1.5n 0 0.5p
let gatep = -1
let gaten = -1
meas tran gatep avg v(xdut.vgp) from=1n to=1.5n
meas tran gaten avg v(xdut.vgn) from=1n to=1.5n
echo "figure gate_first_@tag = $&gatep"
let shiftp = @level - gatep
let shiftn = @level - gaten
alterparam shiftp = $&shiftp
alterparam shiftn = $&shiftn
destroy all
reset
alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
option method=trap
tran 1p 2.2n 0 0.5p
let tank = v(xdut.tp) - v(xdut.tn)
let onset = -1
let second = -1
let ninth = -1
let finish = -1
meas tran onset when tank=0 rise=1 from=1n
meas tran second when tank=0 rise=2 from=1n
meas tran ninth when tank=0 rise=9 from=1n
meas tran finish when tank=0 rise=11 from=1n
let freq = -1
let amplitude = -1
let first = -1
let gate = -1
if (onset > 0) and (second > onset) and (ninth > second) and (finish > ninth)
  let freq = 10 / (finish - onset)
  meas tran lastmax max tank from=ninth to=finish
  meas tran lastmin min tank from=ninth to=finish
  meas tran firstmax max tank from=onset to=second
  meas tran firstmin min tank from=onset to=second
  let amplitude = (lastmax - lastmin) / 2
  let first = (firstmax - firstmin) / 2
  meas tran gatemean avg v(xdut.vgp) from=onset to=finish
  let gate = gatemean
end
echo "figure freq_@tag = $&freq"
echo "figure amplitude_@tag = $&amplitude"
echo "figure first_@tag = $&first"
echo "figure gate_@tag = $&gate"
destroy all
}]
    lappend names freq_$tag amplitude_$tag first_$tag gate_$tag gate_first_$tag
}
set tank [simulate tran [deck "settled tank amplitude and frequency" 1 $body \
    ".ic v(xdut.tp)={vdd+0.02} v(xdut.tn)={vdd-0.02}" \
    ".ic v(xdut.vgp)={vtune+shiftp} v(xdut.vgn)={vtune+shiftn}"] $names]
dict for {name value} $tank {
    measured $name $value
}

set f0        [dict get $tank freq_mid]
set amplitude [dict get $tank amplitude_mid]
set trend     [expr {$amplitude / [dict get $tank first_mid]}]
set kvco [leeson::kvco [dict get $tank freq_low] [dict get $levels low] \
    [dict get $tank freq_high] [dict get $levels high]]

# ------------------------------------------------------------------ tank Q
# The tails are disabled (EN low), so the pair adds its capacitance and its
# off-state losses but no negative resistance. The line's own noise source
# drives the tank with 1 A for the .ac.

set body [string map [list @sweep $acsweep] {
alter @i.xdut.xtank.inoise[acmag] = 1
ac lin @sweep
let impedance = mag(v(xdut.tp, xdut.tn))
wrdata tank_ac.txt impedance
let points = length(impedance)
echo "figure points = $&points"
}]
set ac [simulate ac [deck "tank impedance, tails disabled" 0 $body] points]
if {[dict get $ac points] != [lindex $acsweep 0]} { fail "ac: [dict get $ac points] points written" }
if {[catch {leeson::tank_q [leeson::read_table tank_ac.txt 2]} resonance]} {
    fail "tank Q: $resonance"
}
set rp [dict get $resonance rp]
set q  [dict get $resonance q]

# The same disabled tank in .noise at its resonance: a passive network shows
# 4kT/Rp across its port, so this ratio near 1 ties Rp to the noise runs.
set fres [dict get $resonance f_res]
set body "noise v(xdut.tp, xdut.tn) i.xdut.xtank.inoise lin 1 $fres $fres\n"
append body "let density = inoise_spectrum\necho \"figure density = \$&density\""
set passive [simulate passive [deck "tank noise, tails disabled" 0 $body] density]
set passiveratio [leeson::noise_factor [expr {[dict get $passive density] ** 2}] $rp $temp]

# ------------------------------------------------------------------ noise factor and FM noise
# .noise of the biased circuit referred to the line's noise source gives the
# noise current across the tank at the carrier. The varactor gates' mean
# voltage carries the FM noise of the bench VTUNE source resistance and the
# bias resistors.

set body "noise v(xdut.tp, xdut.tn) i.xdut.xtank.inoise lin 1 $f0 $f0\n"
append body "let density = inoise_spectrum\necho \"figure density = \$&density\"\n"
set names density
foreach {label fm} $offsets {
    append body "noise v(gatemean) i.xdut.xtank.inoise lin 1 $fm $fm\n"
    append body "let gate = onoise_spectrum\necho \"figure gate_$label = \$&gate\"\n"
    lappend names gate_$label
}
set biased [simulate noise [deck "noise of the biased circuit" 1 $body \
    "bgatemean gatemean 0 v = 0.5 * (v(xdut.vgp) + v(xdut.vgn))"] $names]
set density [expr {[dict get $biased density] ** 2}]
set factor [leeson::noise_factor $density $rp $temp]

# ------------------------------------------------------------------ flicker corner
# Each core device's noise referred to the tank over a baseband sweep. The
# corner is where its 1/f part equals the white noise across the tank at
# the carrier, so that (1 + fc / fm) scales F as Leeson's form has it.

set body "noise v(xdut.tp, xdut.tn) i.xdut.xtank.inoise $baseband 1\n"
append body "setplot noise1\nset filetype=ascii\nwrite baseband.raw\n"
append body "let points = length(frequency)\necho \"figure points = \$&points\""
simulate baseband [deck "baseband noise of the core devices" 1 $body] points
if {[catch {
    lassign [leeson::referred [raw::read baseband.raw] n.xdut.xcore.*.nsg13_lv_nmos] \
        frequencies densities devices
    set corner [leeson::flicker_corner $frequencies $densities $density]
} message]} {
    fail "flicker corner: $message"
}

# ------------------------------------------------------------------ Leeson
# L(fm) = 10 log10( 2 F k T / Ps (1 + (f0 / (2 Q fm))^2) (1 + fc / fm)
#                   + Kvco^2 Sv(fm) / (2 fm^2) )
# The FM term is narrowband FM of an independent source, so it adds in power.

set power [leeson::signal_power $amplitude $rp]
set results [dict create]
foreach {label fm} $offsets {
    set tankterm [leeson::leeson $factor $temp $power $f0 $q $fm $corner]
    set fmterm [leeson::fm_noise $kvco [expr {[dict get $biased gate_$label] ** 2}] $fm]
    dict set results $label [list $tankterm $fmterm [expr {$tankterm + $fmterm}]]
}

# ------------------------------------------------------------------ model
# The Verilog-A model takes the terms and gives its own Leeson figure at
# each offset, at the frequency of its typical fit. Its tank term must
# agree with the form above at that frequency, and the figures are the
# model's tank term with the FM term added in power.

set osdi [file join $root build model vco12.osdi]
if {![file exists $osdi]} { fail "$osdi is missing (make model)" }
set text "pn model terms\n.include $header\n\n"
set names {}
foreach {label fm} $offsets {
    append text [format ".model terms_%s vco12 q_tank=%.6g p_signal_w=%.6g noise_factor=%.6g f_flicker_hz=%.6g offset_hz=%.6g\n" \
        $label $q $power $factor $corner $fm]
}
append text "\nvdd    vdd    0  {vdd}\nvtune  vtune  0  $vtune\n"
foreach bit {0 1 2} {
    append text "vadcw$bit adcw$bit 0  [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]\n"
}
foreach {label fm} $offsets {
    append text "n$label outp_$label outn_$label vtune adcw0 adcw1 adcw2 vdd 0 terms_$label\n"
    append text "rp_$label outp_$label 0 1meg\nrn_$label outn_$label 0 1meg\n"
    lappend names model_$label
}
append text "\n.control\npre_osdi $osdi\nset num_threads=1\nop\n"
foreach {label fm} $offsets {
    append text "let model_$label = @n$label\[pn_dbc\]\necho \"figure model_$label = \$&model_$label\"\n"
}
append text "let model_f0 = @n1meg\[freq_hz\]\necho \"figure model_f0 = \$&model_f0\"\n"
lappend names model_f0
append text ".endc\n.end"
set model [simulate pn_model $text $names]

foreach {label fm} $offsets {
    lassign [dict get $results $label] tankterm fmterm total
    set modelterm [expr {pow(10, [dict get $model model_$label] / 10.0)}]
    set formterm [leeson::leeson $factor $temp $power [dict get $model model_f0] $q $fm $corner]
    if {abs([leeson::dbc $modelterm] - [leeson::dbc $formterm]) > 0.01} {
        fail [format "the model gives %.3f dBc/Hz at %s where the bench's form gives %.3f" \
            [leeson::dbc $modelterm] $label [leeson::dbc $formterm]]
    }
    dict set results $label [list $modelterm $fmterm [expr {$modelterm + $fmterm}]]
}

# ------------------------------------------------------------------ figures

puts "pn: model estimate from .noise, .ac and tank Q by Leeson's form, not a simulated"
puts "pn: phase noise, since ngspice has no periodic noise analysis"
puts "pn: the tank term is that of the Verilog-A model (model/vco12.va) at the terms below"
puts "pn: ADCW $code, VTUNE $vtune V, [format %.2f $temp] K"
if {$trend < 0.95} {
    puts "pn: the tank amplitude is still falling, to [format %.2f $trend] of its first period by the end of"
    puts "pn: the window, so the carrier power is read from a tank that has not settled"
}

proc figure {name format value} {
    puts [format "%-22s = $format" $name $value]
}

figure rppd_noise_ratio      %.4f $rppdratio
figure f0_ghz                %.4f [expr {$f0 / 1e9}]
figure model_f0_ghz          %.4f [expr {[dict get $model model_f0] / 1e9}]
figure tank_diff_peak_v      %.4f $amplitude
figure amplitude_trend       %.4f $trend
figure gate_offset_mv        %.2f [expr {([dict get $tank gate_mid] - $vtune) * 1000}]
figure kvco_mhz_per_v        %.1f [expr {$kvco / 1e6}]
figure f_res_ghz             %.4f [expr {$fres / 1e9}]
figure q_tank                %.3f $q
figure rp_ohm                %.1f $rp
figure passive_noise_ratio   %.3f $passiveratio
figure tank_noise_pa         %.3f [expr {sqrt($density) * 1e12}]
figure noise_factor          %.3f $factor
figure noise_factor_db       %.2f [expr {10 * log10($factor)}]
figure f_flicker_khz         %.1f [expr {$corner / 1e3}]
figure core_devices          %d   $devices
figure p_signal_mw           %.4g [expr {$power * 1e3}]
figure p_signal_dbm          %.2f [expr {10 * log10($power * 1e3)}]
foreach {label fm} $offsets {
    lassign [dict get $results $label] tankterm fmterm total
    set suffix [dict get {100k 100khz 1meg 1mhz 10meg 10mhz} $label]
    figure gate_noise_${suffix}_nv %.3f [expr {[dict get $biased gate_$label] * 1e9}]
    figure l_tank_${suffix}_dbc    %.2f [leeson::dbc $tankterm]
    figure l_fm_${suffix}_dbc      %.2f [leeson::dbc $fmterm]
    figure l_${suffix}_dbc         %.2f [leeson::dbc $total]
}
