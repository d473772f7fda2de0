.. ------------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=======================
Design failure notes
=======================

Each note gives what failed, its cause and the fix.

1. Core
=======

1.1 Varactor span too small
  The first core gave a varactor span of 120 MHz against band steps of
  190 MHz. The Colpitts divider attenuates the varactor by about the square
  of the source-to-gate swing ratio. Fixed with a larger varactor
  (152 um / 0.5 um), 2.4 pF coupling capacitors, a 0.2 pF C1 and a shorter
  line.

1.2 Amplitude read high
  The tune bench read 0.75 V peak at fast_cold. The 10 kohm VTUNE resistor
  behind 2.4 pF settled in about 30 ns, after the measurement window. Fixed
  with 1.6 kohm (5 ns) and a window that opens 3 ns after the start.

1.3 False operating point
  At ngspice's default reltol of 1e-3 one operating point put the well at
  -8 V with no tail current. The sign-off options (reltol 1e-4, Gear) give
  the right point. Benches that set their own reltol must check that the
  core runs.

1.4 Substrate coupling of the strips
  Derived from the metal stack, the Metal1 and Metal2 coupling to the
  silicon cut each band step by about 20%. Fixed with wider line conductors
  and resized devices.

1.5 Mirror knee sweep clipped
  With EN at 1.08 V the enable switch clips the mirror drain near 0.4 V,
  so the knee sweep could not reach its 0.6 V reference point. The knee
  copy of the core in the tail bench has its EN at 1.6 V.

1.6 Symmetric tank does not start
  With devices silent in transient, the symmetric core stays at its
  operating point and the tune bench read noise as frequency. Fixed first
  with a 20 mV differential initial condition in the tune and tail benches,
  and in the whole circuit with the seeded noise current of the tank line.

1.7 Measure names
  'first' and 'last' are keywords of ngspice's measure, so the swing read
  zero. Renamed.

1.8 Wider switches and pair
  A 320 um enable switch (to meet 25 mV of drop) halved the varactor span,
  and an 80 um pair lowered the band by 3% with no gain in amplitude. Both
  were reverted. The switch drop is 44 mV at slow_cold, inside the tail
  headroom.

1.9 Band plan missed at the crossings
  With slow MOS and best-case passives the lowest band read 11.69 to
  11.77 GHz (tune bench, schematic), above the 11.6 GHz edge, while fast
  MOS with worst-case passives left 40 to 76 MHz at the top. The plan kept
  3.5% for corners, and the crossings move MOS and passives apart by 7.4%.
  Runs of a four-point tune deck at typical, fast_hot and the two binding
  crossings gave these attempts:

  - Strip coupling 45.8 fF per group half with a 184 um varactor: the
    overlap of ADCW 6 and 7 fell to 36 MHz at ff/wcs, 1.08 V, 125 C.
  - A 240 um varactor: the span fell further (208 MHz at that crossing),
    because C1 in series limits the varactor's pull on the tank.
  - C1 of 0.29 pF: span 317 MHz at that crossing, but the weakest tank
    fell to 0.26 V peak.

  Fixed with 63 um line conductors (47.4 fF per group half), a 0.24 pF C1,
  184 um varactors and a 17:1 tail mirror. On the schematic the binding
  crossings read 11.449 GHz low and 12.528 GHz high.

1.10 Extracted core far below the schematic
  The first drawn core adds about 57 fF of wiring on each tank node and
  98 fF on each source node (Magic, flattened extraction). Every band moved
  down by about 1.4 GHz at typical and the varactor span fell from about
  470 MHz to 196 MHz at ADCW 0, so the top edge and the band overlap are
  missed on the extracted core (signoff/pending). The tank-node and
  source-node routes of the core must be redrawn with less coupling before
  the plan is re-centred.

1.11 Pair dummies against the well
  The pair dummies were first tied to VSS inside the isolated p-well, whose
  potential is the source mid-point (about 0.5 V), so their drains formed
  forward-biased diodes. They are now tied to the well.

2. Buffer, detector and comparator
==================================

2.1 Buffer tail starved
  A 6 um pair with its gates at 0.87 VDD gave 338 mVpp at slow_hot,
  because the pair needed about 1 V of gate-source voltage and pushed the
  tail mirror into triode. Fixed with a 12 um pair, an 80 um enable switch
  and a 30:1 mirror (581 mVpp). The gate bias is capped by gate-to-bulk
  stress at fast_cold.

2.2 Detector divider inverted
  The first divider had its parallel counts swapped and put the base tap at
  0.15 VTH. Fixed by swapping the counts.

2.3 Comparator inverted small decisions
  At fast_cold 1 mV decisions came out inverted, because the held state of
  the NOR latch loaded the two latch outputs unequally. Fixed with
  inverter-pair buffers between the latch and the NOR latch.

2.4 Comparator offset
  With minimum-length input and latch devices the offset sigma was about
  8 mV (4 times 3 sigma near 100 mV). Longer devices brought it to 5.6 mV.
  The weak tail that followed slowed decisions to 3.2 ns at the slow
  corners, and a 4 um / 0.26 um tail brought that back to 1.7 ns.

2.5 Running margin at slow_hot
  With a matched two-transistor replica the running margin was 94 mV at
  slow_hot, ADCW 7, VTUNE 0.1 V (A = 0.365 V), from the follower conduction
  loss and the low amplitude. A single replica carrying the current of both
  followers sits VT ln 2 lower and gives 117 mV running and 112 mV
  disabled.

2.6 Weakest amplitude at the wrong VTUNE end
  The high VTUNE end was taken as the weakest. At ADCW 7 and slow_hot the
  low end gives 0.365 V against 0.40 V, so the detect and startup benches
  use VTUNE 0.1 V.

2.7 Comparisons in the control language
  ngspice reads '<' and '>' in a .control line as output redirection, so
  stray files appeared and figures were lost. Benches use 'lt', 'gt' and
  'and'.

2.8 Detector margins unbalanced at the weakest tank
  After the band plan was widened, the weakest tank (ff MOS, wcs passives,
  1.08 V, 125 C, ADCW 7) reached 0.314 V peak and the running margin fell to
  79 mV against 112 mV disabled (detect bench, schematic). The divider tap
  moved from 0.85 VTH to 0.864 VTH (19 and 3 units), which gives 92 mV
  running and 100 mV disabled there.

2.9 Buffer fault hidden by a peak-to-peak swing
  With one buffer load ten times too long, one output sits near 0.2 V and
  the differential output never crosses zero, yet its peak-to-peak value is
  still 467 mVpp. The doubler switches on the zero crossings, so the main
  bench takes the swing about zero, twice the smaller of the two peaks.

2.10 Detect bench read low
  The 2 ps time step damped the tank and the running margin read about
  6 mV low. The bench holds 1 ps steps and starts the tank from a small
  differential condition with the tank noise source off.

3. Sequencer and top level
==========================

3.1 Bridge delays
  d_cosim and adc_bridge default to 1 ns, which put THERM and SO 2 ns
  behind the clock. The input bridges now take 1 ps and d_cosim 200 ps,
  which stands for the clock-to-output time of the flops.

3.2 Missing Icarus image
  Without its image d_cosim only warns and holds every output low, so a
  disabled mask would read 0 by accident. The selftest bench checks that
  THERM shows ADCW 3 before the first pass and code 0 in its cycle 1, and
  that the run reached its end, and prints no figure otherwise.

3.3 Measures read as figures
  Each sample read with .meas printed a name and a number that the sign-off
  tool took as a figure. The selftest bench reads a linearized grid
  instead.

3.4 Tank noise step
  The 2 ps step of the tank noise source tripled the time points of the
  selftest run. With no noise the core stayed still at slow_hot and
  fast_cold. The selftest bench sets a 20 ps step, which still spans the
  12 GHz band.

3.5 d_cosim starts once a run
  A .noise analysis ahead of the start-up transient left d_cosim with no
  ports in the transient ("mismatched input counts 7/0"), so THERM stayed
  low. The comparison of the tank noise source with the circuit's .noise
  figure moved to its own bench (tanknoise) on the RF part alone.

3.6 Icarus unknown test on a concatenation
  Icarus 13 returns 1 from $isunknown on a concatenation of known values,
  and a reset held low from time 0 by an initializer never gives a negedge.
  A reset check of the RTL must therefore test each part alone and drive
  the inputs from X.

3.7 Tank noise source above the circuit's noise when cold
  Sized to the line loss at 27 C, the tank noise source was 1.04 times the
  circuit's .noise figure at fast_cold (tanknoise bench), so start-up
  there would have been flattered. The source is now sized at -40 C, which
  gives 0.92 or less at every corner.

3.8 Self-test bench cost
  The tank noise source forced a 20 ps step through the whole self-test run,
  even with the core off, and the run cost about 8.5 CPU-minutes a corner.
  The bench enables the core only around each decision and injects the
  noise in 2 ns bursts ahead of each start, which cut the cost to 0.42 of
  the earlier run at typical.

4. Flow
=======

4.1 Port list cut by the netlister
  xschem wraps a long .subckt line onto a commented continuation line, so
  vco_core came out with 23 of its 32 ports. scripts/netlist.tcl turns the
  continuation lines of the header into real ones.

4.2 Layout rules met on the way
  The kit's generators and the first routes broke several rules, each
  mended in the layout script: nBuLay overlap of the NWell ring (nmosi.d),
  Metal2 beside the gate strap of 0.5 um devices (M2.b), Metal2 and Metal3
  notches at bridged devices and strip columns (M3.b), a substrate tie
  contact without diffusion (Cnt.c), a Metal3 end cap at larger finger
  counts (M3.c1), and a source stub that shorted the tail riser.

4.3 Hierarchical extraction
  Magic's hierarchical extraction read capacitances about 100 times too
  high where the device guard rings overlap (1.46 pF from TN to TP). The
  layout script extracts a flattened copy.

5. Budgets of the plan not met
==============================

These figures come from runs of the schematic at the corners named. No row
of the specification is missed by them, and each stays as it is until the
corners and the layout are closed.

5.1 Tank amplitude and detector margin at the weakest crossing
  At ADCW 7 and VTUNE 0.1 V, with ff MOS and wcs passives at 1.08 V and
  125 C, the tank reaches 0.314 V peak per side against the 0.40 V budget
  (tune bench, schematic). The strongest tank is 0.59 V at ss MOS with bcs
  passives, 1.32 V and -40 C, so a larger tail current would run into the
  stress limit. The detector margins there are 92 mV running and 100 mV
  disabled against 100 mV each.

5.2 Tank Q and loop gain at ADCW 7
  The tank Q at ADCW 7 is about 8.5 at typical and 7.7 at slow_hot against
  9, because each strip branch has a Q of about 28 rather than 72. The
  small-signal loop gain is 1.5 to 1.9 at slow_hot against 2.5. Larger
  switches add off-capacitance and cost tuning range. Start-up at slow_hot
  still takes 3.2 ns.

5.3 Pair overdrive, switch drop and source swing
  The pair overdrive is 0.16 to 0.18 V against 0.12 V, the enable switch
  drops 44 mV at slow_cold (about 32 ohm) against 25 mV, and the source
  swings up to 0.18 V at slow_cold, ADCW 0, against 0.15 V. The tail
  headroom row is met with 108 mV of margin at slow_cold.

5.4 Buffer current
  The buffer draws 2.0 to 3.0 mA against the 4 mA budget, because its
  30:1 mirror is squeezed by headroom at low supply. Its swing is 580 mVpp
  or more at every corner, above the 450 mVpp budget.

5.5 Capacitance ratio
  Cmax over Cmin is 1.39 at typical on the schematic. On the extracted core
  it falls to about 1.24 (item 1.10).
