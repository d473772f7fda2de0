# ------------------------------------------------------------------------------
# fingers_test.tcl  tests of the finger merge of flat extractions
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases fingers]
source [file join $here check.tcl]
source [file join $here .. scripts fingers.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    fingers_test.[pid]]
file mkdir $scratch

# The refused inputs are the good case with one number garbled and with
# its subcircuit line left out.
set handle [open [file join $cases flat_good.spice] r]
set good [read $handle]
close $handle
foreach {case text} [list \
        flat_garbled  [string map {as=0.5p as=0.5x} $good] \
        flat_headless [regsub -line {^\.subckt .*$} $good {}]] {
    set handle [open [file join $scratch $case.spice] w]
    puts -nonewline $handle $text
    close $handle
}

proc merged {case {extra {}}} {
    global cases scratch
    set in [file join $cases $case.spice]
    if {![file exists $in]} {
        set in [file join $scratch $case.spice]
    }
    set out [file join $scratch $case.merged.spice]
    fingers::merge $in $out pair test $extra
    set handle [open $out r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc device {lines gate length} {
    foreach line $lines {
        if {[string match XM* $line] && [lindex $line 2] eq $gate && [string match "*l=${length}u*" $line]} {
            return [lrange $line 1 end]
        }
    }
    return none
}

# ------------------------------------------------------------------ merge
# The two fingers of gate A face opposite ways: the second one's drain is
# the first one's source, so its ad and as are swapped before they add.

check "fingers in parallel become one device" {
    device [merged flat_good] A 0.13
} "Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.1p pd=4.76u ps=6.4u pre_layout=0"

check "other gate and length stay apart" {
    device [merged flat_good] B 0.5
} "Y B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 *"

check "pmos kept apart from nmos" {
    lindex [device [merged flat_good] B 0.13] 4
} "sg13_lv_pmos"

check "device count" {
    llength [lsearch -all [merged flat_good] XM*]
} 3

check "header renamed, wiring and resistor kept" {
    set lines [merged flat_good]
    list [lindex $lines 1] [lsearch -inline $lines X4*] [lsearch -inline $lines C0*] [lindex $lines end]
} [list ".subckt pair VDD VSS A B Y" "X4 VDD Y VSS rppd l=2u w=0.5u" "C0 Y VSS 1.5f" ".ends"]

check "extra lines ahead of the wiring" {
    set lines [merged flat_good [list "Rfloat0 n1 VSS 1e15"]]
    expr {[lsearch $lines Rfloat0*] < [lsearch $lines C0*] && [lsearch $lines Rfloat0*] > [lsearch $lines XM3*]}
} 1

# ------------------------------------------------------------------ refused inputs

check "garbled number fails" {
    merged flat_garbled
} "error: fingers: '0.5x' is no number"

check "netlist without subcircuit fails" {
    merged flat_headless
} "error: fingers: * holds no subcircuit"

check "missing netlist fails" {
    merged flat_missing
} "error: couldn't open*"

file delete -force $scratch
puts "$passed passed, $failed failed"
