* vco12 stress: peak voltage across every kit device terminal pair, VTUNE 0.1 V
* ------------------------------------------------------------------------------
* stress.sp  whole circuit at high supply from rest, low VTUNE end
* ------------------------------------------------------------------------------

* ADCW 0 has the least tank capacitance, so the highest tank resistance and
* amplitude. The run starts from rest with EN low and goes on 19.5 ns past
* EN, because the largest swing can come in the first nanoseconds, while
* the tails leave triode, or late, while the varactor gates recover from
* the step of the sources. The high VTUNE end is the stress_high bench,
* since the sequencer's Icarus engine runs once per process.
.param code = 0
.param vtune = 0.1
.param en_low = 0
.param en_on = 0.5n
.param test_on = 1u
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set filetype=binary

* Internal nodes of the kit's models are no device terminals, and would
* triple the raw file.
save nointernals
tran 1p 20n
write stress.raw
.endc
.end
