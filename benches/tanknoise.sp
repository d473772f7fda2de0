* vco12 tanknoise: start-up noise source against the circuit's .noise
* ------------------------------------------------------------------------------
* tanknoise.sp  tank noise source held to the .noise figure
* ------------------------------------------------------------------------------
*
* Referred to the tank line's noise source, .noise gives the noise current
* of the whole RF part across the tank at 12 GHz, with the tails off as
* they are before EN rises. The transient source must not exceed it, so
* that no start-up time is flattered. ADCW 7 and VTUNE 0.1 V as in the
* startup bench.

.param code = 7  vtune = 0.1
.param en_low = 0  en_high = 0  en_on = 1u  test_on = 1u  clk_on = 1u
.include $ROOT/benches/rf_part.spice

.control
set num_threads=1
noise v(xdut.tp, xdut.tn) i.xdut.xtank.inoise lin 1 12g 12g
let circuit_pa = inoise_spectrum * 1e12
let source_pa = @i.xdut.xtank.inoise[acmag] * 1e12
let share = source_pa / circuit_pa
echo "circuit_pa = $&circuit_pa"
echo "source_pa = $&source_pa"
echo "source_share = $&share"
.endc
.end
