* vco12 stress: peak voltage across every kit device terminal pair
* ------------------------------------------------------------------------------
* stress.sp  whole circuit at high supply, all nodes saved
* ------------------------------------------------------------------------------

* ADCW 0 at the low VTUNE end has the least tank capacitance, so the
* highest tank resistance and amplitude.
.param code = 0
.param vtune = 0.1
.param en_low = 0
.param en_on = 0.5n
.param test_on = 1u
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set filetype=ascii
tran 1p 14n 10n
write stress.raw
.endc
.end
