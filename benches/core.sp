vco12 core bench
* ------------------------------------------------------------------------------
* core.sp  headroom of the drawn core's tail mirror
* ------------------------------------------------------------------------------
*
* The drawn core runs with the tank line, its passives, the buffer and the
* detector, whose inputs load the tank, and the wire loads of the routes
* outside the core, at ADCW 7 and VTUNE 0.1 V, where the tail drains swing
* lowest. The strip switch gates are driven to VDD as the buffers of the
* analog part drive them. The knee is the mirror drain voltage at which the
* tail current falls to 95% of its saturation line, the straight line
* through the currents at 0.4 V and 0.6 V. It comes from a second drawn core
* held off (tank nodes and well at VSS) whose source node SP is swept. That
* copy has its EN driven to 1.6 V, because at 1.08 V the enable switch clips
* the mirror drain near 0.4 V and the line could not be drawn.

.include $ROOT/spice/tank_line.spice
.include $ROOT/build/xschem/core_passives.spice
.include $ROOT/build/xschem/cml_buffer.spice
.include $ROOT/build/xschem/peak_detector.spice

* ------------------------------------------------------------------ supply and references
Vdd      VDD      0        {vdd}
Iref     VDD      IREF     100u
Vth      VTH      0        1.00
Ven      ENS      0        {vdd}
Ren      ENS      EN       1k
Vtune    VTUNES   0        0.1
Rtune    VTUNES   VTUNE    1k

* ------------------------------------------------------------------ ADCW 7
Vband    BAND     0        {vdd}

* ------------------------------------------------------------------ core and its surroundings
xtank TP TN VDD 0 S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N
+ tank_line inoise=-1
xcore VDD 0 TP TN SP SN VGP VGN PW IREF EN BAND BAND BAND BAND BAND BAND BAND
+ S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N vco_core
xpass VDD 0 TP TN SP SN VGP VGN PW IREF VTUNE
+ S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N core_passives
xbuf  VDD 0 TP TN OUTP OUTN IREF EN cml_buffer
xdet  VDD 0 TP TN VTH DET REF peak_detector

XloadP   OUTP     0        cparasitic  c=40f
XloadN   OUTN     0        cparasitic  c=40f

* ------------------------------------------------------------------ wire loads outside the core
Xcwtp    TP       0        cparasitic  c=4f
Xcwtn    TN       0        cparasitic  c=4f
Xcwref   IREF     0        cparasitic  c=3f
Xcw1p    S1P      0        cparasitic  c=1f
Xcw2p    S2P      0        cparasitic  c=1f
Xcw3p    S3P      0        cparasitic  c=1f
Xcw4p    S4P      0        cparasitic  c=1f
Xcw5p    S5P      0        cparasitic  c=1f
Xcw6p    S6P      0        cparasitic  c=1f
Xcw7p    S7P      0        cparasitic  c=1f
Xcw1n    S1N      0        cparasitic  c=1f
Xcw2n    S2N      0        cparasitic  c=1f
Xcw3n    S3N      0        cparasitic  c=1f
Xcw4n    S4N      0        cparasitic  c=1f
Xcw5n    S5N      0        cparasitic  c=1f
Xcw6n    S6N      0        cparasitic  c=1f
Xcw7n    S7N      0        cparasitic  c=1f

* ------------------------------------------------------------------ wire loads between the blocks
Xcwbp    TP       0        cparasitic  c=3f
Xcwbn    TN       0        cparasitic  c=3f
Xcwdp    TP       0        cparasitic  c=2f
Xcwdn    TN       0        cparasitic  c=2f
Xcwop    OUTP     0        cparasitic  c=4f
Xcwon    OUTN     0        cparasitic  c=4f
Xcwnb    IREF     0        cparasitic  c=3f
Xcwen    EN       0        cparasitic  c=2f
Xcwdet   DET      0        cparasitic  c=5f
Xcwrd    REF      0        cparasitic  c=5f
Xcwvth   VTH      0        cparasitic  c=3f

* the tank is symmetric, so a small differential start is set
.ic v(tp)={vdd+0.02} v(tn)={vdd-0.02}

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
save v(xknee.tlp) i(vsweep) v(tp) v(tn) v(xcore.tlp) v(xcore.tln)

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
let tank = v(tp) - v(tn)
let onset = -1
let finish = -1
let tankmax = -1
let tailp = -1
let tailn = -1
meas tran onset when tank=0 rise=1 from=3n
meas tran finish when tank=0 rise=21 from=3n
if finish > onset
  meas tran tankmax max tank from=onset to=finish
  meas tran tailp min v(xcore.tlp) from=onset to=finish
  meas tran tailn min v(xcore.tln) from=onset to=finish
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
