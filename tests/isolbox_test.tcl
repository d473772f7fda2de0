# ------------------------------------------------------------------------------
# isolbox_test.tcl  tests of the isolbox check
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases isolbox]
source [file join $here .. scripts isolbox.tcl]

source [file join $here check.tcl]

proc judge {deck} {
    global cases
    lassign [isolbox::schematic [file join $cases schematic.spice]] length width
    return [isolbox::problems [file join $cases $deck] $length $width]
}

# ------------------------------------------------------------------ known answers

check "schematic size" {
    lmap value [isolbox::schematic [file join $cases schematic.spice]] {format %.2f [expr {$value * 1e6}]}
} "44.66 7.96"

check "matching isolbox passes" {
    judge good.cir
} ""

check "half the area fails" {
    judge half.cir
} "{a = 177.747 um2, schematic 355.494 um2}"

check "twice the perimeter fails" {
    judge perimeter.cir
} "{p = 210.480 um, schematic 105.240 um}"

check "well and substrate swapped fail" {
    judge swapped.cir
} "{S on B|VSS, not PW} {Bn on B|PW, not VSS}"

# ------------------------------------------------------------------ bad input

check "no isolbox fails" {
    judge none.cir
} "{0 isolbox devices extracted, not one}"

check "garbled area fails" {
    judge garbled.cir
} "error: '355.49x6p' is not a number"

check "missing extraction fails" {
    judge absent.cir
} "error: couldn't open*"

check "schematic with no isolbox fails" {
    isolbox::schematic [file join $cases good.cir]
} "error: *holds 0 isolbox instances, not one"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
