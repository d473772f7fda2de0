vco12 model grid
* ------------------------------------------------------------------------------
* model_grid.spice  transistor grid of the model fit, settled gates
* ------------------------------------------------------------------------------
*
* benches/model.tcl fills in the @...@ fields and runs the deck in the run
* folder. Each point prints one line
*   grid: index code vtune freq_ghz swing_mvpp cm_v
* and a point that is not measured prints -1 in its figures.

.include @HEADER@
.include @NETLIST@

.param code = 0  vtune = 0.1  shiftp = 0  shiftn = 0
.param en_low = 1  en_high = 1  en_on = 1u  test_on = 1u  clk_on = 1u
.include @RFPART@

.ic v(xdut.tp)={vdd+0.02} v(xdut.tn)={vdd-0.02}
.ic v(xdut.vgp)={vtune+shiftp} v(xdut.vgn)={vtune+shiftn}

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(xdut.vgp) v(xdut.vgn) v(outp) v(outn)

setplot const
compose codes values @CODES@
compose levels values @LEVELS@
let count = length(codes)
let point = 0

* ------------------------------------------------------------------ points
while point < count
  let code = codes[point]
  let level = levels[point]
  alterparam code = $&code
  alterparam vtune = $&level

  * Settled gates as in the tune bench: a first run finds how far the
  * running tank pulls each gate from VTUNE, and the second starts each
  * gate that far the other way. The tank noise source is off, because it
  * would cut every step at 2 ps.
  alterparam shiftp = 0
  alterparam shiftn = 0
  reset
  alter @i.xdut.xtank.inoise[trrandom] = [ 2 1n 0 0 0 ]
  option method=trap
  tran 1p 1.5n 0 0.5p
  let gatep = 1e9
  let gaten = 1e9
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
  let common = (v(outp) + v(outn)) / 2
  let onset = -1
  let finish = -1
  let tankmax = -1
  let tankmin = 1
  let outmax = -1
  let outmin = 1
  let middle = -1
  let freq = -1
  let swing = -1
  let cm = -1
  meas tran onset when tank=0 rise=1 from=1n
  meas tran finish when tank=0 rise=11 from=1n
  if finish > onset
    meas tran tankmax max tank from=onset to=finish
    meas tran tankmin min tank from=onset to=finish
  end
  if tankmax > 0.1
    meas tran outmax max buffered from=onset to=finish
    meas tran outmin min buffered from=onset to=finish
    meas tran middle avg common from=onset to=finish
    let freq = 10 / (finish - onset) / 1e9
    if outmax > outmin
      let swing = (outmax - outmin) * 1000
    end
    let cm = middle
  end
  echo "grid: $&const.point $&const.code $&const.level $&freq $&swing $&cm"
  destroy all
  let point = point + 1
end
.endc

.end
