* vco12 startup: enable to 90% of the final buffer amplitude
* ------------------------------------------------------------------------------
* startup.sp  whole circuit from EN, seeded tank noise
* ------------------------------------------------------------------------------

* ADCW 7 at the low VTUNE end has the least amplitude and loop gain, so
* it starts slowest. Devices are silent in transient, and the start comes
* from the seeded noise current of the tank line, sized to the line loss.
* The tanknoise bench holds that source to the .noise figure of the circuit.
.param code = 7
.param vtune = 0.1
.param en_low = 0
.param en_on = 1n
.param test_on = 1u
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1

* ------------------------------------------------------------------ start-up
save outp outn
tran 1p 15n
let diff = v(outp) - v(outn)

* waveform for the datasheet plot, left in the run folder
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt diff

meas tran vmax max diff from=12n to=15n
meas tran vmin min diff from=12n to=15n
let threshold = 0.9 * (vmax - vmin) / 2
meas tran t_up when diff=$&threshold rise=1 from=1n
if t_up gt 1n
  let t90_ns = (t_up - 1n - 25p) * 1e9
  echo "t90_ns = $&t90_ns"
else
  echo "startup: amplitude never reached 90 percent"
end

.endc
.end
