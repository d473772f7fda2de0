vco12 core bench
* ------------------------------------------------------------------------------
* core.sp  headroom of the drawn core's tail mirror
* ------------------------------------------------------------------------------
*
* The drawn core runs in the analog part of the macro, with the tank line,
* its passives, the buffer and detector inputs and the wire loads outside
* the core, at ADCW 7 and VTUNE 0.1 V, where the tail drains swing lowest.
* The knee is the mirror drain voltage at which the tail current falls to
* 95% of its saturation line, the straight line through the currents at
* 0.4 V and 0.6 V. It comes from a second drawn core held off (tank nodes
* and well at VSS) whose source node SP is swept. That copy has its EN
* driven to 1.6 V, because at 1.08 V the enable switch clips the mirror
* drain near 0.4 V and the line could not be drawn.

.include $ROOT/spice/vco12_rf.spice
.include $ROOT/spice/tank_line.spice

* ------------------------------------------------------------------ supply and references
Vdd      VDD      0        {vdd}
Iref     VDD      IREF     100u
Vth      VTHS     0        1.00
Rth      VTHS     VTH      1k
Ven      ENS      0        {vdd}
Ren      ENS      EN       1k
Vtest    TESTS    0        0
Rtest    TESTS    TEST     1k
Vclk     CLKS     0        0
Rclk     CLKS     CLK      1k
Vtune    VTUNES   0        0.1
Rtune    VTUNES   VTUNE    1k

* ------------------------------------------------------------------ ADCW 7
Vband    BAND     0        {vdd}
Rb0      BAND     THERM0   1k
Rb1      BAND     THERM1   1k
Rb2      BAND     THERM2   1k
Rb3      BAND     THERM3   1k
Rb4      BAND     THERM4   1k
Rb5      BAND     THERM5   1k
Rb6      BAND     THERM6   1k

* ------------------------------------------------------------------ running macro
xdut VDD 0 VTUNE IREF VTH EN CLK TEST
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 OUTP OUTN CMP vco12_rf

XloadP   OUTP     0        cparasitic  c=40f
XloadN   OUTN     0        cparasitic  c=40f

* the tank is symmetric, so a small differential start is set
.ic v(xdut.tp)={vdd+0.02} v(xdut.tn)={vdd-0.02}

* ------------------------------------------------------------------ mirror sweep
Iknee    VDD      NBIASK   100u
Venk     ENKS     0        1.6
Renk     ENKS     ENK      1k
Vsweep   SWEEP    0        0.5
Vsn      SNK      0        0.5
xknee VDD 0 0 0 SWEEP SNK 0 0 0 NBIASK ENK 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vco_core

.control
set num_threads=1
setplot const
let kneevalue = vector(1)*0 - 1
save v(xknee.tlp) i(vsweep) v(xdut.tp) v(xdut.tn) v(xdut.xcore.tlp) v(xdut.xcore.tln)

* ------------------------------------------------------------------ knee
dc vsweep 0 0.9 0.005
let drain = v(xknee.tlp)
let current = -i(vsweep)
let low = -1
let high = -1
meas dc low find current when drain=0.4
meas dc high find current when drain=0.6
let knee = -1
if low > 0
  if high > 0
    let line = high + (drain - 0.6) * (high - low) / 0.2
    let ratio = current / line
    meas dc knee find drain when ratio=0.95 rise=1
  end
end
if knee > 0
  echo "knee_v = $&knee"
  let kneevalue[0] = knee
end
destroy all

* ------------------------------------------------------------------ running tail, 3 ns to settle, then 20 periods
tran 1p 5.3n 0 2p
let tank = v(xdut.tp) - v(xdut.tn)
let onset = -1
let finish = -1
let tankmax = -1
let tailp = -1
let tailn = -1
meas tran onset when tank=0 rise=1 from=3n
meas tran finish when tank=0 rise=21 from=3n
if finish > onset
  meas tran tankmax max tank from=onset to=finish
  meas tran tailp min v(xdut.xcore.tlp) from=onset to=finish
  meas tran tailn min v(xdut.xcore.tln) from=onset to=finish
end
if tankmax > 0.1
  if tailp > 0
    if tailn > 0
      let tailmin = tailp
      if tailn < tailp
        let tailmin = tailn
      end
      echo "tail_min_v = $&tailmin"
      if kneevalue > 0
        let margin = (tailmin - kneevalue) * 1000
        echo "sat_margin_mv = $&margin"
      end
    end
  end
end
.endc

.end
