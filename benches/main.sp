* vco12 main: whole circuit in normal mode at ADCW 3 and VTUNE 0.55 V
* ------------------------------------------------------------------------------
* main.sp  whole circuit, normal mode, frequency and swing
* ------------------------------------------------------------------------------

.param code = 3
.param vtune = 0.55
.param en_on = 0.5n
.param test_on = 1u
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
save outp outn
tran 1p 16n 10n

* frequency over 48 periods, from the differential output
* The doubler switches where the differential output crosses zero, so the
* swing is taken about zero: twice the smaller of its two peaks. An output
* that never crosses zero reads 0.
let diff = v(outp) - v(outn)
let vmax = -1e30
let vmin = 1e30
meas tran vmax max diff from=10.2n to=16n
meas tran vmin min diff from=10.2n to=16n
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

let t_first = -1
let t_last = -1
meas tran t_first when diff=0 rise=2
meas tran t_last  when diff=0 rise=50
if (t_first gt 0) and (t_last gt t_first)
  let freq_ghz = 48 / (t_last - t_first) / 1e9
  echo "freq_ghz = $&freq_ghz"
else
  echo "main: no oscillation measured"
end
.endc
.end
