vco12 buffer bench
* ------------------------------------------------------------------------------
* buffer.sp  swing of the drawn CML buffer into the doubler
* ------------------------------------------------------------------------------
*
* The inputs stand in for the tank nodes at their least amplitude. Each is
* a 0.33 V peak source about VDD behind 160 ohm, half the tank's
* differential parallel resistance of 318 ohm at typical. The amplitude is
* that of the open source, so the buffer's own input current can only
* lower what its inputs see.

* ------------------------------------------------------------------ supply, bias and enable
Vdd      VDD      0        {vdd}
Iref     VDD      NBIAS    100u
XMd      NBIAS    NBIAS    0        0        sg13_lv_nmos  w=8u l=0.5u ng=4
Ven      ENS      0        PULSE(0 {vdd} 100p 50p 50p 100n 200n)
Ren      ENS      EN       50

* ------------------------------------------------------------------ tank drive
Vinp     INPS     0        SIN({vdd} 0.33 12.4G)
Vinn     INNS     0        SIN({vdd} -0.33 12.4G)
Rinp     INPS     INP      160
Rinn     INNS     INN      160

xbuf VDD 0 INP INN OUTP OUTN NBIAS EN cml_buffer

* ------------------------------------------------------------------ doubler
XloadP   OUTP     0        cparasitic  c=40f
XloadN   OUTN     0        cparasitic  c=40f

* ------------------------------------------------------------------ wire loads between the blocks
Xcwip    INP      0        cparasitic  c=3f
Xcwin    INN      0        cparasitic  c=3f
Xcwop    OUTP     0        cparasitic  c=4f
Xcwon    OUTN     0        cparasitic  c=4f
Xcwnb    NBIAS    0        cparasitic  c=3f
Xcwen    EN       0        cparasitic  c=2f

.control
set num_threads=1
save v(outp) v(outn)

* NBIAS settles after EN rises with a time constant near 1.5 ns, as the
* tail mirror leaves triode and its gate charge moves. The swing is read
* over the last nanosecond and must agree within 1% with the one before.
tran 2p 6n
let diff = v(outp) - v(outn)

* ------------------------------------------------------------------ swing
* The doubler switches where the differential output crosses zero, so the
* swing is taken about zero: twice the smaller of its two peaks. An output
* that never crosses zero reads 0.
let swing = vector(2)*0 - 1
let index = 0
foreach window 4n 5n
  let start = $window
  let stop = start + 1n
  let vmax = -1e30
  let vmin = 1e30
  meas tran vmax max diff from=$&start to=$&stop
  meas tran vmin min diff from=$&start to=$&stop
  if (vmax gt -1e29) and (vmin lt 1e29)
    let peak = -vmin
    if vmax lt peak
      let peak = vmax
    end
    if peak lt 0
      let peak = 0
    end
    let swing[index] = 2 * peak * 1000
  end
  let index = index + 1
end

let early = swing[0]
let late = swing[1]
if (early lt 0) or (late lt 0)
  echo "buffer: output peaks not measured"
else
  if abs(late - early) le 0.01 * late
    echo "swing_mvpp = $&late"
  else
    echo "buffer: swing not settled, $&early then $&late mVpp"
  end
end
.endc

.end
