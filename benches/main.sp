* vco12 main: whole circuit in normal mode at ADCW 3 and VTUNE 0.55 V
* ------------------------------------------------------------------------------
* main.sp  whole circuit, normal mode, frequency and swing
* ------------------------------------------------------------------------------

.param code = 3
.param vtune = 0.55
.param en_low = 1
.param en_on = 1u
.param test_on = 1u
.include $ROOT/benches/whole_circuit.spice

* EN is high from the start and the tank gets a small differential start.
* An enable step would kick the varactor gates through their coupling
* capacitors, and they relax through their bias resistors in about 13 ns.
* Without it only the tank's own pull on the source nodes is left, and at
* typical the gates lie about 10 mV above VTUNE in the window.
.ic v(xdut.xrf.tp)={vdd+0.02} v(xdut.xrf.tn)={vdd-0.02}

.control
set num_threads=1
save outp outn v(xdut.xrf.vgp) v(xdut.xrf.vgn)

* The tank noise source would cut every step at 2 ps, so it is off.
* Trapezoidal steps of 0.5 ps read the frequency as the tune bench does.
alter @i.xdut.xrf.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
option method=trap
tran 1p 16n 0 0.5p
let diff = v(outp) - v(outn)

* ------------------------------------------------------------------ swing
* The doubler switches where the differential output crosses zero, so the
* swing is taken about zero: twice the smaller of its two peaks. An output
* that never crosses zero reads 0.
let vmax = -1e30
let vmin = 1e30
meas tran vmax max diff from=11.5n to=16n
meas tran vmin min diff from=11.5n to=16n
if (vmax gt -1e29) and (vmin lt 1e29)
  let peak = -vmin
  if vmax lt peak
    let peak = vmax
  end
  if peak lt 0
    let peak = 0
  end
  let swing_mvpp = 2 * peak * 1000
  echo "swing_mvpp = $&swing_mvpp"
else
  echo "main: output peaks not measured"
end

* ------------------------------------------------------------------ frequency
* 48 periods from 11.5 ns, with the varactor gates' mean as a record of
* how far they still lie from VTUNE
let t_first = -1
let t_last = -1
meas tran t_first when diff=0 rise=1 from=11.5n
meas tran t_last  when diff=0 rise=49 from=11.5n
if (t_first gt 0) and (t_last gt t_first)
  let freq_ghz = 48 / (t_last - t_first) / 1e9
  echo "freq_ghz = $&freq_ghz"
  meas tran gate_p_v avg v(xdut.xrf.vgp) from=$&t_first to=$&t_last
  meas tran gate_n_v avg v(xdut.xrf.vgn) from=$&t_first to=$&t_last
else
  echo "main: no oscillation measured"
end
.endc
.end
