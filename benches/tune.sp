vco12 tune bench
* ------------------------------------------------------------------------------
* tune.sp  band edges, order, overlap and output swing
* ------------------------------------------------------------------------------

.param code = 0  vtune = 0.1  shiftp = 0  shiftn = 0
.param en_low = 1  en_high = 1  en_on = 1u  test_on = 1u  clk_on = 1u
.include $ROOT/benches/rf_part.spice

* The tank is symmetric, so a small differential start is set. The
* varactor gates start shifted from VTUNE by what the running tank pulls
* them away, so that they begin near their settled level.
.ic v(xdut.tp)={vdd+0.02} v(xdut.tn)={vdd-0.02}
.ic v(xdut.vgp)={vtune+shiftp} v(xdut.vgn)={vtune+shiftn}

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(xdut.vgp) v(xdut.vgn) v(outp) v(outn)

* one slot per code and VTUNE end, -1 until measured
setplot const
let fhigh = vector(8)*0 - 1
let flow = vector(8)*0 - 1
let swing = vector(16)*0 - 1
let amplitude = vector(16)*0 - 1

* ------------------------------------------------------------------ sweep
foreach end 0 1
  if $end = 0
    let level = 0.1
  else
    let level = 1.0
  end
  alterparam vtune = $&level
  let code = 0
  while code < 8
    alterparam code = $&code

    * The tank noise source would cut every step at 2 ps, so it is off,
    * and the .ic start brings the tank to its amplitude within 1 ns.
    * Trapezoidal steps of 0.5 ps read the frequency within 1.1 MHz of
    * steps four times finer, where gear reads 5 MHz low. The varactor
    * gates settle through their bias resistors in about 12 ns, and 1 ns
    * after a plain start the frequency read up to 23 MHz off its settled
    * value (ADCW 0, VTUNE 0.1 V, ff/wcs 1.08 V 125 C). A first run finds
    * how far the tank pulls each gate, and the second starts each gate
    * that far the other way, which reads within 3 MHz.
    alterparam shiftp = 0
    alterparam shiftn = 0
    reset
    alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
    option method=trap
    tran 1p 1.5n 0 0.5p
    meas tran gatep avg v(xdut.vgp) from=1n to=1.5n
    meas tran gaten avg v(xdut.vgn) from=1n to=1.5n
    let shiftp = const.level - gatep
    let shiftn = const.level - gaten
    alterparam shiftp = $&shiftp
    alterparam shiftn = $&shiftn
    destroy all
    reset
    alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
    option method=trap

    * 1 ns to settle, then 10 periods
    tran 1p 2.2n 0 0.5p
    let tank = v(xdut.tp) - v(xdut.tn)
    let buffered = v(outp) - v(outn)
    let onset = -1
    let finish = -1
    let outmax = -1
    let outmin = 1
    let tankmax = -1
    let tankmin = 1
    meas tran onset when tank=0 rise=1 from=1n
    meas tran finish when tank=0 rise=11 from=1n
    if finish > onset
      meas tran tankmax max tank from=onset to=finish
      meas tran tankmin min tank from=onset to=finish
    end
    if tankmax > 0.1
      meas tran outmax max buffered from=onset to=finish
      meas tran outmin min buffered from=onset to=finish
      let freq = 10 / (finish - onset) / 1e9
      if $end = 0
        let fhigh[code] = freq
      else
        let flow[code] = freq
      end
      let amplitude[code + 8 * $end] = (tankmax - tankmin) / 4
      if outmax > outmin
        let swing[code + 8 * $end] = (outmax - outmin) * 1000
      end
    end
    destroy all
    let code = code + 1
  end
end

* ------------------------------------------------------------------ figures
setplot const
let measured = 1
let index = 0
while index < 8
  if fhigh[index] <= 0
    let measured = 0
  end
  if flow[index] <= 0
    let measured = 0
  end
  let index = index + 1
end

let index = 0
while index < 8
  let top = fhigh[index]
  let bottom = flow[index]
  set slot = "$&index"
  if top > 0
    echo "f_c{$slot}_hi_ghz = $&top"
  end
  if bottom > 0
    echo "f_c{$slot}_lo_ghz = $&bottom"
  end
  let index = index + 1
end

if measured = 1
  let top = fhigh[0]
  let bottom = flow[7]
  echo "f_high_ghz = $&top"
  echo "f_low_ghz = $&bottom"

  let order = 1
  let overlapmin = 1e9
  let index = 0
  while index < 7
    if fhigh[index] <= fhigh[index + 1]
      let order = 0
    end
    if flow[index] <= flow[index + 1]
      let order = 0
    end
    let overlap = (fhigh[index + 1] - flow[index]) * 1000
    let next = index + 1
    set slot = "$&index"
    set slotnext = "$&next"
    echo "ov_{$slot}{$slotnext}_mhz = $&overlap"
    if overlap < overlapmin
      let overlapmin = overlap
    end
    let index = index + 1
  end
  echo "monotonic = $&order"
  echo "overlap_min_mhz = $&overlapmin"
end

let swingmin = 1e9
let index = 0
while index < 16
  if swing[index] <= 0
    let swingmin = -1
  end
  if swingmin > 0
    if swing[index] < swingmin
      let swingmin = swing[index]
    end
  end
  let index = index + 1
end
if swingmin > 0
  echo "swing_min_mvpp = $&swingmin"
end

* tank amplitude, peak per side
let amplitudemin = 1e9
let amplitudemax = -1
let complete = 1
let index = 0
while index < 16
  if amplitude[index] <= 0
    let complete = 0
  end
  if amplitude[index] < amplitudemin
    let amplitudemin = amplitude[index]
  end
  if amplitude[index] > amplitudemax
    let amplitudemax = amplitude[index]
  end
  let index = index + 1
end
if complete = 1
  echo "tank_amp_min_v = $&amplitudemin"
  echo "tank_amp_max_v = $&amplitudemax"
end
.endc

.end
