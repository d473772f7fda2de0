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
  The first drawn core added about 57 fF of wiring on each tank node and
  98 fF on each source node (Magic, flattened extraction), and its tail
  drains TLP and TLN coupled 66 fF to each other along mirror straps that
  ran 92 um at 0.21 um spacing. Every band moved down by about 1.4 GHz at
  typical and the varactor span fell from about 470 MHz to 196 MHz at
  ADCW 0. The core was redrawn: the mirror straps end at the mirror with a
  VSS strap between TLP and TLN (66 fF to 4.4 fF), the pair and the strip
  switches take their drain vias in the upper half of each finger and
  their source vias in the lower half (0.53 fF to 0.31 fF between drain
  and source per finger), TP and TN and SP and SN run 1.4 um apart, the
  pair gates are tapped at one point instead of a Metal3 band, the EN band
  is only as long as the join of the two switches, and the lower varactor
  row swaps its gate bands. With the first sizes this gave 40 fF on each
  tank node and Cmax over Cmin of 1.276 at typical (four-point tune deck,
  extracted core), still short of the 1.34 that the crossings need.

1.11 Pair dummies against the well
  The pair dummies were first tied to VSS inside the isolated p-well, whose
  potential is the source mid-point (about 0.5 V), so their drains formed
  forward-biased diodes. They are now tied to the well.

1.12 Band plan on the extracted core
  The strip node of a switched-off group carries about 65 fF (line, switch
  junctions and overlap, and wiring), so a group half of 47.4 fF stepped
  only 20 fF. The four-point tune deck on the redrawn extraction, at
  typical, ss/bcs 1.08 V 125 C and ff/wcs 1.08 V 125 C, gave these
  attempts:

  - Strip coupling 65 fF, C1 0.32 pF: range met, but the overlap of ADCW 6
    and 7 fell to -3 MHz at ff/wcs and the weakest tank to 0.10 V.
  - 60 fF, C1 0.30 pF: overlap 7 MHz at ff/wcs.
  - 60 fF, C1 0.30 pF, enable switches 80 um: overlap 71 MHz there. With
    a 23:1 tail every tuning row was met in a full sign-off run, but
    start-up took 12.0 ns at slow_hot, the self-test mask read 15 there,
    and the device stress reached 1.513 V at slow_cold and 1.546 V at
    ss/bcs 1.32 V -40 C.
  - The same with a 96 um pair, C1 0.24 to 0.30 pF and a 20:1 tail
    (startup and stress benches at slow_hot and slow_cold, run on copies
    of the extraction with the pair devices scaled by hand, not on a
    redrawn core): start-up 6.1 to 12.5 ns and stress 1.43 V. A smaller C1 starts faster, a wider pair
    adds gm but also tank capacitance.

  Fixed with 80 um line conductors at 6.55 um spacing (60.2 fF per group
  half, 0.212 nH a side), C1 0.255 pF, 80 um enable switches, a 96 um pair
  and a 20:1 tail.

1.13 Top band edge below its spare at ff/wcs
  With a tune deck that lets the varactor gates settle (note 3.10) the
  highest frequency at ff/wcs 1.08 V 125 C read 12.430 GHz, 30 MHz above
  12.4 GHz, where the earlier deck had read 12.453 GHz. The lowest
  frequency at ss/bcs 1.08 V 125 C held at 11.541 GHz. A two-point deck
  (both edges, two-run start) gave the sensitivities: strip coupling +5%
  moved the high edge by -31 MHz and the low edge by -105 MHz, half-line
  inductance -0.5% by +34 and +31 MHz, and C1 -4.6% by +39 and +42 MHz.
  Attempts: 81.3 um conductors at 6.49 um spacing gave 12.451 GHz high
  (50.7 MHz spare). Fixed with 81.3 um conductors at 6.47 um spacing
  (61.2 fF per group half, 0.211 nH a side, still from the metal stack),
  which reads 12.457 GHz high at ff/wcs and 11.541 GHz low at ss/bcs, with
  51.0 MHz least overlap at ff/wcs (tune bench, extracted core).

1.14 Top band edge at ff/wcs 1.32 V -40 C
  ``make crossings`` on the line of note 1.13 read the top edge at ff MOS
  with wcs passives, 1.32 V and -40 C as 12.426 GHz. That meets 12.4 GHz
  but keeps 26 MHz of spare, not 50. Attempts, on the tune and startup
  benches (extracted core):

  - 82.7 um conductors at 6.38 um spacing (62.2 fF, 0.210 nH a side):
    12.455 GHz there and 11.541 GHz low at ss/bcs 1.08 V 125 C, but
    start-up at slow_hot rose from 8.21 to 9.20 ns and the least overlap
    fell to 46.6 MHz. The smaller inductance lowers the tank's parallel
    resistance, and the larger coupling adds strip loss at ADCW 7.
  - 83.3 um conductors at the same inductance, with C1 cut to 12.53 um
    sides: 12.452 GHz there and start-up 8.04 ns, but the least overlap
    fell to 31.5 MHz at ff/wcs 1.08 V 125 C, because a smaller C1 passes
    less of the varactor to the tank.
  - Varactor coupling capacitors of 44 um sides (2.9 pF) in place of
    40 um, on the line of note 1.13: the top edge there fell by 12 MHz and
    the low edge at ss/bcs by 18 MHz, while start-up at slow_hot fell to
    7.77 ns and the least overlap at ff/wcs 1.08 V 125 C rose to 58.5 MHz.

  Fixed with the 44 um coupling capacitors and 82.7 um conductors at
  6.34 um spacing (62.2 fF per group half, 0.209 nH a side): 12.452 GHz
  at ff/wcs 1.32 V -40 C, 11.532 GHz low at ss/bcs 1.08 V 125 C, least
  overlap 54.2 MHz at ff/wcs 1.08 V 125 C and start-up 8.67 ns at slow_hot.
  signoff/vco12_crossings.toml holds the tuning rows at this crossing as
  well.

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
  6 mV low. The bench starts the tank from a small differential condition
  with the tank noise source off, and integrates with the trapezoidal
  rule, which does not damp. Its steps of 2 ps read the margin within
  0.2 mV of steps of 1 ps.

2.11 Running margin after the line was widened
  The 81.3 um line of note 1.13 couples more strip loss into the tank at
  ADCW 7. The nominal running margin at slow_hot (ADCW 7, VTUNE 0.1 V)
  fell from 50.5 to 42.2 mV, against 99.7 mV disabled, so slow_hot became
  the corner of least margin. The divider tap moved from 0.864 to
  0.893 VTH (25 and 3 units), which read 69.0 mV running and 73.7 mV
  disabled at slow_hot, and the disabled margin is least there and at
  ff/wcs 1.08 V 125 C. The line of note 1.14 takes the running margin
  there to 63.4 mV. The decision under mismatch is kept at slow_hot as own
  row selftest_mismatch_slow_hot.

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
  the earlier run at typical. With trapezoidal steps (note 3.9) and EN
  falling 1 ns after each decision, a corner takes 4.7 to 5.8
  CPU-minutes on the extracted core, against 4 in the plan.

3.9 Self-test mask at slow_hot
  With the re-centred band plan the mask read 62 at slow_hot (extracted
  core). ADCW 6 and 7 read 0, and ADCW 0 of the first pass once, although
  the detect bench gave 92 mV of running margin at ADCW 7 and VTUNE 0.55 V
  there. Widening the EN window from 6 to 10 and 14 ns gave masks of 15
  (23:1 tail), 63 and 62. The tank amplitude of the first pass showed the
  cause: those codes never started. At reltol 1e-3 the Gear steps grew to
  100 ps while the tank was still a few millivolts, and the integration
  damped it faster than the core made it grow. The same pass at reltol
  1e-4 started every code, with 91 mV of margin or more. The bench now
  integrates with the trapezoidal rule at reltol 1e-3, which does not
  damp. Its first-pass margins at slow_hot lie within 1.5 mV of the
  reltol 1e-4 run, and the masks read 255, 0 and 127 at all five corners
  (`signoff sim signoff/vco12.toml selftest`, extracted core). EN rises
  14 ns before each decision and falls 1 ns after it.

3.10 Tune bench off the settled frequency
  The tune deck read each band 3 ns after its start with the tank noise
  source on. The source's 2 ps breakpoints restart the integration at
  first order, which read ADCW 0 at typical 13 MHz high against Gear steps
  of 0.125 ps and cost 11 CPU-minutes a corner. The running tank also
  pulls the varactor gates, which relax through their bias resistors in
  about 12 ns. At ADCW 0, VTUNE 0.1 V and ff/wcs 1.08 V 125 C the VTUNE
  pin sat 8 mV low after the start, and the frequency 1 ns after it read
  23 MHz above its value 40 ns later. The deck now switches the source
  off, integrates with the trapezoidal rule in 0.5 ps steps (within
  1.1 MHz of Gear at 0.125 ps, where Gear at 0.5 ps reads 5.5 MHz low),
  and makes two runs for each point. The first, 1.5 ns long, reads how
  far the tank pulls each gate, and the second starts each gate that far
  the other way and measures 10 periods from 1 ns. The band edges read
  within 3 MHz of 40 ns runs at ff/wcs, ss/bcs and fast_hot, and a corner
  costs 3.8 CPU-minutes.

3.11 Main bench read before the varactor gates settled
  The main bench enabled the core at 0.5 ns and read 48 periods from
  10.2 ns. The enable step moves the source nodes, which kicks the
  varactor gates through the 2.9 pF coupling capacitors, and the gates
  relax through their bias resistors in about 13 ns. Their mean in the
  window was about 0.39 V instead of 0.55 V, and function_typical read
  11.867 GHz where a 40 ns run heads for about 11.828 GHz. The two runs of
  the tune deck (note 3.10) cannot serve this bench, because d_cosim
  starts only once in a run (note 3.5): after a reset, the second
  transient found the Icarus image spent and the sequencer without ports.
  The deck now holds EN high from the start, so there is no enable step,
  starts the tank from a 20 mV differential condition with the noise
  source off, steps trapezoidally by 0.5 ps and reads 48 periods from
  11.5 ns. At typical it reads 11.8270 GHz with the gates at 0.561 and
  0.558 V, and a copy of the deck that reads from 35.5 ns gives
  11.8271 GHz with both gates at 0.552 V (``signoff sim``, extracted
  core). A run costs about 70 s at typical.

3.12 Outputs unknown under reset
  THERM decoded the band code combinationally while RST_N was low, and
  only the flops were cleared, so an unknown ADCW at power-up gave unknown
  THERM bits. The reset test, run on that sequencer, counted 70 unknown
  output bits, and the logic bench missed reset_mid_pass with THERM
  following ADCW under reset. RST_N now gates every THERM bit and SO, so
  THERM shows code 0 and SO is low while it is low, and RST_N must be high
  in normal mode. The selftest bench still reads 255, 0 and 127 at typical.

3.13 Reset check taken on the release edge
  The first reset_mid_pass case checked THERM in the same instant that
  RST_N rose and read the old value. Each check now follows a control
  change by 1 ns.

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
  counts (M3.c1), and a source stub that shorted the tail riser. The
  redrawn core met a Metal3 end cap at the short mirror straps (M3.c1), a
  Metal2 notch between the diode's bridge and its longer source columns
  (M2.b, the diode keeps 70% columns), and an enable stub beside a pair
  source stub (M4.b). Leaving out the bottom gate contacts (botc 0) moved
  the generator's geometry off the rows and broke Metal1 and Metal2
  spacing, so the generated devices keep both contacts.

4.3 Hierarchical extraction
  Magic's hierarchical extraction read capacitances about 100 times too
  high where the device guard rings overlap (1.46 pF from TN to TP). The
  layout script extracts a flattened copy.

4.4 Unconstrained slack read as a number
  The first reader of the flow's timing lines accepted any value that Tcl
  takes as a double, and Tcl takes Inf and NaN, which OpenSTA prints for
  an unconstrained path. Its test with an INF slack failed, and the
  reader now takes only a plain decimal.

5. Budgets of the plan not met
==============================

These figures come from runs at the corners named, of the schematic unless
the note says otherwise. No row of the specification is missed by them.

5.1 Detector margins
  The least margins without mismatch are 63.4 mV running and 73.7 mV
  disabled at slow_hot (ADCW 7, VTUNE 0.1 V), and over 20 mismatch samples
  at slow_hot and at ff MOS with wcs passives, 1.08 V and 125 C they are
  52.5 mV or more running and 62.2 mV or more disabled, against 100 mV
  each in the plan (detect bench, extracted core, note 2.11). Every
  decision is right. The strongest tank, at ss MOS with bcs passives,
  1.32 V and -40 C, holds the device stress at 1.415 V.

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
  Cmax over Cmin is 1.39 at typical on the first schematic. On the first
  drawn core it fell to about 1.24 (note 1.10). The redrawn core and the
  band plan of notes 1.12 and 1.13 bring it to about 1.33 on the extracted
  core.

5.6 Flicker corner
  The pn bench puts the flicker corner at 1.56 MHz at typical, against
  300 kHz or less in the plan. At 1 MHz nearly all of the core's 1/f
  noise referred to the tank comes from the tail mirror outputs MT1 and
  MT2, and the flicker term raises L(1 MHz) by about 4 dB, to
  -105.08 dBc/Hz. Longer or larger mirror output devices would lower it,
  and were not tried because both phase-noise rows are met.

6. Model and phase noise
========================

6.1 Model fit at fast_hot
  The first fit stopped after 200 iterations without converging at
  fast_hot, because the step of the C-V law lies at or below the lowest
  grid level of 0.1 V there, and the flank alone cannot separate the
  centre from the span. The fit now keeps the centre within the grid's
  VTUNE levels and says so when it holds it there. It then converges in
  10 iterations with an rms of 4.27 MHz.

6.2 Model read before its state settled
  A transient of the model read up to 0.2% high until its quadrature
  state had settled. The model deck reads 20 periods from 2 ns, where
  readings from 2 ns and from 4 ns agree within 0.01% of the model's own
  law.

6.3 Leeson terms at a stopped oscillator
  With the planted tail_fingers fault the tank dies away, and its
  frequency moves from that of the model's typical fit. The model's
  Leeson figure then differed from the pn bench's own form by 0.1 dB at
  100 kHz, which the bench's agreement check refused. The check now
  evaluates the bench's form at the model's own frequency, within
  0.01 dB, and the figure is the model's.

6.4 Stopping slip and its figure
  In runs on edited copies of the extracted core (outside the project),
  a tail mirror output with 6 of its 20 units still oscillated at about
  0.24 V and read -98.2 dBc/Hz, inside the limit, and with 2 to 5 units
  the oscillation died away. The planted fault therefore leaves 2 units,
  and the pn bench reads the carrier power of the decaying tank, says so
  in its output, and still prints a figure.


7. Buffer, detector and comparator layouts
==========================================

7.1 Detector pads and contact strips
  The rppd generator's Metal2 head pads hold 0.133 um2, under the
  0.144 um2 of rule M2.d, so every head pad is widened to 0.4 um square.
  The contact strips added to the substrate rings of the kit's npn13G2
  cells touched only at their corners (M1.a, M1.b) and now overlap there,
  and a Metal2 base line that ended flush with its via2 (V2.c1) is carried
  0.3 um further.

7.2 VTH under a coupling capacitor
  The first detector layout ran the VTH trunk under the bottom plate of C1,
  which coupled 0.87 fF into B1 and so into the threshold. The trunk's
  channel moved, and the coupling is 0.39 fF.

7.3 Detector base wiring
  The drawn bases carry 4.7 to 4.9 fF of wiring where the schematic had a
  1 fF estimate. Each base also carries the Metal5 bottom plate of its
  coupling capacitor. The detector bench's running margin at typical
  falls from 137.9 mV on the schematic to 120.9 mV on the extraction, and
  a copy of the extracted run without the base capacitors reads 137.6 mV.
  The stopped margin, which bounds the detector row, is the same 79.1 mV
  in both. The layout was kept, and the whole circuit's margins are read
  on the extraction.

7.4 Detector bench run time
  Reading at 15 ns with 2 ps steps in both halves took 15 s of CPU a
  corner. The first clock edge moved to 10 ns (four hold time constants at
  the slowest corner) and the stopped half takes steps up to 20 ps, which
  gives the same margins within 0.1 mV in 5.5 s.

7.5 Comparator generator vias
  With the generator's own vias, Metal2 ends 0.15 um from the gate strap
  (M2.b) and the gate pads fall under the M2.d minimum. Without them the
  generator leaves 0.04 um2 of Metal1 on a single-finger gate contact
  (M1.d, 31 errors). The script places every via itself and adds a
  0.45 um by 0.21 um pad on each gate contact.

7.6 Abutted rings of unequal height
  Magic cut the shared contact bar of abutted guard rings of unequal
  height into pieces (CntB.a1, CntB.b, CntB.b2, CntB.h1, 88 errors). Every
  ring of a comparator row takes the height of the tallest device.

7.7 Systematic comparator offset from routing
  The first comparator routing gave a systematic offset of +8 mV at 0.1 V
  common mode (extracted, typical, ramp deck run outside the project). RST
  coupled 0.26 fF to LP and 0.19 fF to LN, P1 and P2 ran on different
  track levels, and the supply rails crossed the risers of one half only.
  RST was moved clear of the latch tracks, each drain leaves on its own
  side and the two cross only on Metal5, and the rails run the full width.
  The offset is +0.45 mV at 0.1 V and +0.25 mV at 0.45 V.

7.8 Buffer swing lost to its drawn wiring
  The first drawn buffer, with single 1 um fingers alternating on their own
  diffusions, gave 72% of the schematic's swing on the buffer bench
  (349.0 mVpp at slow_hot against 487.5). Its outputs carried 13 to 14 fF
  of wiring, most of it to CS, its gates 9 fF, and its twelve separate
  drains per side twice the junction of shared ones. In the whole circuit
  the main bench at typical fell from 804.6 to 609.2 mVpp. The pair is
  now drawn as two-finger units that share their drains, alternating on
  one diffusion, with a Metal2 source strap along the middle of the row,
  drains leaving away from their own gate, and the gate straps on
  Metal3. The outputs carry 4.5 and 4.8 fF and the gates 4.2 fF. Since
  the layout alone reached 402 mVpp on the bench at slow_hot, the pair
  takes 2 um fingers (ng 6) and C1 and C2 grow from 19 to 22 fF, which
  restores the gate swing that the drawn gate wiring takes.

7.9 Miller coupling of the buffer drains
  With the drains leaving over their own gate strap, OUTN coupled 1.3 fF to
  GP, and with a source strap along the lower half of 1 um fingers
  1.5 fF. Each drain now leaves at the end of its finger away from its
  own gate and crosses only the other device's strap, which is in phase
  with it.

7.10 No operating point on the merged buffer netlist
  Magic leaves each rppd body as a node that only capacitors touch, and
  ngspice found no operating point on the merged netlist and fell back to
  a transient one. The buffer's script ties each such node to VSS through
  1e15 ohm before the merge.

7.11 Buffer extraction simulated one device a finger
  signoff's own extraction of the buffer holds 174 MOS devices, one a
  finger, and the whole circuit's main bench took 167 s instead of 77 s
  at typical. The buffer's layout script writes a merged netlist with the
  same finger merge as the core (scripts/fingers.tcl), which signoff
  matches against the schematic, and the bench takes 0.5 s a corner.

7.12 Pre-layout model flag on the merged extractions
  The merged netlists of the core and the buffer left the kit's MOS
  parameter pre_layout at its default of 1, which lengthens the overlap
  and the charge length of every device to stand in for wiring that a
  schematic lacks. signoff's own extraction writes pre_layout=0. On the
  merged netlists the extracted wiring was therefore counted twice. With
  pre_layout=0 on the core alone the main bench at typical read
  12.315 GHz instead of 11.789 GHz, 469 MHz of it from the pair and 18 MHz
  from the varactors. With pre_layout=0 on the merged buffer, the buffer
  bench read 673.8 mVpp at typical instead of 591.7 mVpp. The
  merge now writes pre_layout=0, and the line gap goes from 6.34 to
  9.57 um (0.457 nH differential) to re-centre the bands. The tune bench
  then reads 11.435 GHz at ss_bcs_hot_low and 12.565 GHz at
  ff_wcs_cold_high, 165 MHz inside each edge, against 68 and 52 MHz in
  the first release, since less fixed capacitance at the tank widens the
  range.

7.13 CI over its CPU budget with the drawn blocks
  The first clean-clone CI run with the three drawn blocks took 157.7
  CPU-minutes of user time (23 min 43 s on eight cores), over the 150 of
  the budget. The self-test bench alone took 32.6 minutes for its five
  corners, against 26.3 before. Runs of one self-test corner on edited
  copies of its netlist (outside the sign-off) put about 80 s of its
  352 s on the detector's extraction and 13 s on the comparator's. The
  detector's cost lies in the 42 rppd body nodes that only capacitors and
  the tool's 1e15 ohm ties reach: merging the 28 parallel divider units
  into one device each saved nothing, and joining the body nodes saved
  57 s. Those nodes hold 435 of the detector's 480 fF of wiring and are
  part of the tool's own extraction, so they stay. The comparator is now
  simulated from its merged netlist, as the core and the buffer are, and
  the comparator bench ramps over +-20 mV instead of +-30 mV in 80 clock
  cycles, which still spans more than five sigma of its offset.

8. Device stress after enable
=============================

The runs of this section are copies of the sign-off tool's stress,
startup and tune decks at the corners named, run outside the sign-off
with the extracted blocks, unless a note names a sign-off run.

8.1 Stress read after the enable transient
  The stress bench saved the run from 10 to 14 ns, 9.5 ns after EN, at
  VTUNE 0.1 V alone. Read from before EN at both VTUNE ends, the macro
  reached 1.531 V at fast_cold (VTUNE 1.0 V, buffer gate and detector
  base) and 1.601 V at ss MOS with bcs passives, 1.32 V and -40 C (VTUNE
  0.1 V, pair drain to source), 1.5 to 3 ns after EN. The stress benches
  now run from rest, EN rising at 0.5 ns, for 20 ns, one at each VTUNE
  end.

8.2 Tail surge at enable
  While EN is low the tail mirrors sit in deep triode with their drains
  at VSS. When EN closes the series switches they leave triode, and their
  channel charge and drain overlap lift NBIAS: 0.443 to 0.505 V in the
  first nanosecond at fast_cold, 0.511 to 0.569 V at slow_hot, decaying
  over about 4 ns (about 0.27 pC on 4.3 pF of tail gates). The tails then
  run up to half again their current, and at fast_cold, VTUNE 1.0 V, TP
  peaked at 2.065 V against 1.888 V settled. Fixed with 14.7 pF from
  NBIAS to VSS in core_passives (two 70 um cap_cmim), which leaves a lift
  of about 10 mV.

8.3 Start-up carried by the tail surge
  With NBIAS held, start-up at slow_hot (startup deck) took 11.0 ns with
  10 pF, 12.0 ns with 17 pF and 12.5 ns with 25 pF, against 7.82 ns
  before. At ADCW 7 the loop gain is small (note 5.2), and the surge had
  been carrying the start: with 17 pF and 15% more IREF it took 7.92 ns.
  Fixed with strip switches of 40 um instead of 28 um (17.5 instead of
  25 ohm on), which cut the strip loss at ADCW 7: 7.96 ns at slow_hot and
  7.05 ns at ff MOS with wcs passives, 1.08 V and 125 C, with 17 pF.
  Switches of 36 um gave 8.76 ns at slow_hot. The switches' off
  capacitance lowered the top band edge at ff MOS with wcs passives,
  1.32 V and -40 C from 12.565 to 12.458 GHz (tune deck, old switches
  scaled in the netlist). A line gap of 9.14 um instead of 9.57 um was to
  re-centre the bands, but the drawn switches carry about 3 fF more wiring
  on each strip node, and the clean-clone CI run of that design read the
  edge at 12.437 GHz. The gap is now 8.80 um: 12.491 GHz there and
  11.506 GHz at the bottom edge at ss MOS with bcs passives, 1.08 V and
  125 C (tune bench, signoff sim).

8.4 Buffer gate peak
  Without the surge the largest peak was the buffer gate against its bulk
  and the rppd bodies, 1.500 V at ss MOS with wcs passives, 1.32 V, -40 C
  and VTUNE 1.0 V (20 pF on NBIAS), since the divider holds the gates at
  0.89 VDD. A divider at 0.84 VDD brought it to 1.437 V, but it cut the
  buffer's current at slow_cold from about 2.03 to 1.79 mA (buffer bench,
  supply current less the reference and the divider), more than a tenth
  off the buffer-current figure of note 5.4, so it was left out. Fixed
  with coupling capacitors of 18 fF instead of 22 fF (3.4 um square),
  which pass about 8% less of the tank swing: 1.465 V at that corner
  (stress_high bench, signoff sim) and 494.9 mVpp on the buffer bench at
  slow_hot (536.7 mVpp before).

8.5 Logic inputs without load
  Read from time zero, the largest peak was the output of the RST_N input
  cell, 0.16 V below VSS at its first edge (1.484 V across its PMOS at ss
  MOS, 1.32 V, -40 C), because the d_cosim bridges into the sequencer load
  nothing. The macro now carries estimates of the sequencer's gate inputs
  and routes on its input nets (5 to 25 fF), and the largest peak is
  again in the analog part.

8.6 One Icarus engine a process
  The first stress deck ran both VTUNE ends with ``reset`` in one ngspice
  run. The sequencer's Icarus engine cannot start twice in one process
  ('This VVP simulation has already run and can not be reused'), and two
  d_cosim instances in one circuit end in a segmentation fault, so the
  ends are two decks, stress.sp and stress_high.sp.

8.7 Stress with EN low after a run (open)
  Two transients of the whole circuit at fast_cold, ADCW 0 (copies of the
  stress deck with EN falling at 20.5 ns, run outside the sign-off) go
  over 1.5 V once the core has run. As EN falls, the buffer's common
  source jumps from 0.35 to 0.9 V and its gate-source capacitance lifts
  GN to 1.540 V for about 0.1 ns. With EN low the pair's sources float,
  held only by the coupling capacitors to the varactor gates, so VTUNE
  moved from 0.1 to 1.0 V lifts SP and SN to 1.560 V, across the enable
  switch to its bulk. No bench runs EN falling yet, and the item stands in
  signoff/pending.
