.. ------------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their coverage
.. ------------------------------------------------------------------------------

==================
Design review
==================

1. Findings on the plan
=======================

The plan was reviewed from the specification and the plan alone before any
design work. Each finding below was shown with a failing case. The table
gives that case, its severity, the fix now in the design and the test or
run that covers it, with its result in the clean-clone CI run recorded in
the datasheet (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - Pair gate and drain reach VDD + A against a VSS bulk: 1.67 to
       1.97 V at 1.32 V for A of 0.35 to 0.65 V.
     - blocker
     - Pair in the kit's isolbox well, bulk through rppd to the source
       mid-point, ring at VDD. A of 0.62 V or less at fast_cold.
     - Row device_stress (stress bench, every terminal of every kit device
       at 1.32 V): met, 1.433 V worst (slow_cold, clean-clone CI run of
       7b1570d, extracted core). LVS of the drawn core with its isolbox
       stands as tool row vco_core:lvs:vco_core, and make isolbox matches
       the isolbox.
   * - 2
     - Detector base bias that follows VDD puts the npn base at 1.70 V
       against the substrate at fast_cold.
     - blocker
     - VTH is a fixed 1.00 V bench level, detector bases at 0.893 VTH by
       an equal-unit rppd divider (25 and 3 units), replica base at VTH.
     - Rows device_stress, selftest_running and selftest_disabled at every
       corner: met, masks 255 and 0 at every corner and stress 1.433 V
       (clean-clone CI run of 7b1570d, extracted core).
   * - 3
     - Detector margin ignores peak rectification and coupling loss:
       DET - REF of 38 to 79 mV at A = 0.35 V and k = 0.73.
     - major
     - k of 0.89 (59 fF), A of 0.40 V targeted at the weakest code, both
       margins 100 mV or more at the comparator inputs.
     - Detect bench, 20 mismatch samples at ADCW 7 (row
       selftest_mismatch), both margins printed in mV: met in 20 of 20
       samples at typical (163.1 mV or more running, 70.6 mV or more
       disabled), and at slow_hot and ff/wcs 1.08 V 125 C (own rows
       selftest_mismatch_slow_hot and selftest_mismatch_crossing), with
       52.5 mV or more running and 62.2 mV or more disabled (clean-clone
       CI run of 7b1570d, extracted core). The 100 mV of the fix is not
       held on the extracted core: without mismatch the least margins are
       63.4 mV running and 73.7 mV disabled at slow_hot
       (doc/failures.rst, 2.11). The comparator offset is 11.2 mV at 3
       sigma (own row comparator_offset).
   * - 4
     - A NAND SR latch after a PMOS-input StrongARM reads 1 during reset,
       so mask_disabled reads 255.
     - major
     - NOR SR latch.
     - Row selftest_disabled at every corner; the detect bench reads CMP
       at the end of the reset half-cycle as well: met, mask 0 at every corner, and CMP held through reset in every detect sample.
   * - 5
     - Releasing NBIAS to enable the tails takes 3 to 19 ns.
     - major
     - NBIAS stays biased, EN closes a series switch in each core and
       buffer tail.
     - Row startup at every corner: met, 8.84 ns worst (slow_hot). Row
       tail_headroom at 1.08 V and -40 C: met, 110.2 mV worst (slow_cold).
       Both from the clean-clone CI run of 7b1570d, extracted core.
   * - 6
     - A varactor span of 1.6 band steps leaves 33 MHz of overlap at the
       low codes after a 25% drift.
     - major
     - Span of 1.75 steps or more at ADCW 6 to 7 (2.1 steps at typical).
     - Row band_overlap at every corner, and the tune bench prints each
       adjacent overlap: met, 59.0 MHz worst (fast_hot), and 54.2 MHz at
       ff/wcs 1.08 V 125 C (clean-clone CI run of 7b1570d, extracted
       core).
   * - 7
     - Tune and detect benches without the next stage's load read 40 to
       77 MHz high.
     - major
     - The tune bench holds the whole RF part (buffer with 40 fF per side,
       detector with its VTH bias, comparator); the detect bench holds the
       buffer and its loads.
     - Tuning rows at every corner: met, 11.333 GHz low (fast_hot) and
       12.691 GHz high (slow_cold) (clean-clone CI run of 7b1570d,
       extracted core). The model bench fits on the same loaded circuit
       and meets model_agreement at every corner, 0.115% worst
       (slow_hot).

2. Cases from a second review
=============================

A second reading of the plan and the specification gave three more cases.
Each was run or built as the table states.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - No.
     - Case
     - Fix
     - Test or run, result
   * - R1
     - With VTH left open or grounded in normal mode, the divider pulls the
       detector bases to 0 V and the tank swings them to -0.53 V, so the
       collector to base reaches 1.85 V at fast_cold.
     - VTH must be held at 1.00 V whenever EN is high. This is a pin rule
       of the macro, stated in the datasheet pin table.
     - No run: with the rule, VTH at 0 V and EN high is outside the
       operating conditions. The stress bench applies VTH at 1.00 V.
   * - R2
     - With a hold time constant of 10 ns, a band that stops oscillating
       still reads 1 one cycle later, so the mask reads 255 instead of 127.
     - Hold time constant of 4 ns or less (1.7 to 2.6 ns as built).
     - Own row selftest_dead_top: the selftest bench stops the core as
       code 7 begins and expects 127: met, 127 at every corner.
   * - R3
     - With CLK stopped while TEST is low, the sequencer never sees TEST
       fall, so a second pass does not start and SO reads 0.
     - TEST low clears the sequencer asynchronously.
     - An Icarus run of the RTL outside the project, with CLK stopped
       while TEST fell and rose, ran the second pass. The logic bench case
       that stops CLK between two passes is not built yet (pending
       logic-stopped-clock).

3. Findings on the first circuit
================================

The first circuit was read whole, its CI was run on a fresh clone and its
tune bench was run at crossed corners. The revised plan was then reviewed
from the specification, the plan and the measured figures. The table gives
each case with its fix and the test or run that covers it. Results name the
run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 8
     - The band plan misses at the crossings of MOS against passives:
       11.769 GHz low with ss MOS and bcs passives at 1.08 V and 125 C.
     - major
     - A core redrawn with less coupling at its tank, source and tail
       nodes, 82.7 um line conductors at 6.34 um spacing (62.2 fF per group
       half), 0.255 pF C1, 2.9 pF varactor coupling, 184 um varactors,
       80 um enable switches, a 96 um pair and a 20:1 tail mirror
       (doc/failures.rst, 1.10 and 1.12 to 1.14).
     - make crossings (doc/crossings.md) and signoff/vco12_crossings.toml,
       which keeps the tuning rows at ss/bcs 1.08 V 125 C, ss/bcs 1.32 V
       -40 C, ff/wcs 1.08 V 125 C and ff/wcs 1.32 V -40 C. Clean-clone CI
       run, extracted core: 11.532 GHz low (ss/bcs 1.08 V 125 C), 12.452
       GHz high (ff/wcs 1.32 V -40 C) and 54.2 MHz overlap (ff/wcs 1.08 V
       125 C). At the locked corners 11.333 GHz low (fast_hot), 12.691 GHz
       high (slow_cold) and 59.0 MHz overlap (fast_hot). The self-test masks read 255, 0 and
       127 at all five corners.
   * - 9
     - The comparator offset is not reported.
     - minor
     - Comparator bench driven through the detector's REF source impedance
       (3.6 kohm, 46 fF) on the real clock edge.
     - Own row comparator_offset (20 samples, 3 sigma at most 25 mV,
       which with three sigma of the detector's spread fits within the
       least detector margin): 11.2 mV at typical (clean-clone CI run).
   * - 10
     - The self-test decision was run under mismatch at typical only, while
       the weakest tank is at ff MOS, wcs passives, 1.08 V and 125 C.
     - minor
     - On the extracted core with the widened line the least running
       margin moved to slow_hot (42.2 mV nominal at ADCW 7, VTUNE 0.1 V).
       The detector divider tap moved from 0.864 to 0.893 VTH, which gives
       69.0 mV running and 73.7 mV disabled there, and 63.4 mV running
       on the final line (doc/failures.rst, 2.11).
     - Own rows selftest_mismatch_slow_hot (20 samples at slow_hot) and
       selftest_mismatch_crossing (20 samples at ff/wcs 1.08 V 125 C, in
       signoff/vco12_crossings.toml): right in 20 of 20 at both, with
       margins of 52.5 mV or more running and 62.2 mV or more disabled.
       Stress held at the strongest crossing by own row crossing_stress
       (1.415 V, extracted core).
   * - 11
     - CI costs 136.7 CPU-minutes before the new rows, about 230 after.
     - major
     - Detect deck of about 12 s a sample and tune deck of 3.8
       CPU-minutes a corner, both with trapezoidal steps. Self-test bench
       that enables the core only around each decision, 4.7 to 5.8
       CPU-minutes a corner (doc/failures.rst, 3.8 to 3.10).
     - Clean-clone .ci/run of 7b1570d, with the model fit, the pn and
       logic benches, the flow and all five planted faults: 20 min 15 s
       wall and 122.5 CPU-minutes of user time on 8 cores. The run of
       6c4bfa3 took 22 min 57 s and 137.1 CPU-minutes, with each bench's
       share in the README.
   * - 12
     - All inputs start unknown with RST_N low, and THERM decodes the
       unknown ADCW, so the reset test reads seven unknown THERM bits.
     - major
     - RST_N gates every THERM bit and SO, so THERM holds code 0 and SO is
       low while RST_N is low. RST_N must be high in normal mode
       (datasheet, sections 3 and 6).
     - Row logic_reset: 0 unknown bits in 576 checks, and row logic_bench
       with case reset_mid_pass: 0 failing cases (logic bench, clean-clone
       CI run of 7b1570d, RTL in Icarus). The reset test counted 70
       unknown bits on the earlier sequencer (doc/failures.rst, 3.12).
   * - 13
     - A two-stage synchroniser on the release of TEST starts each pass
       two cycles late, so the self-test bench reads code 3 where it
       expects code 0 and three rows fail at every corner.
     - major
     - No synchroniser. TEST and RST_N clear the sequencer
       asynchronously, and their release is timed as recovery and removal
       with input delays of 2.0 ns (max) and 0 ns (min) against CLK.
     - Flow bench (routed sequencer, 5% derate): recovery 6.114 ns and
       removal 0.922 ns at the slow corner, 7.149 ns and 0.323 ns at the
       fast corner, no violation in routing. The selftest rows read 255, 0
       and 127 at all five corners (clean-clone CI run of 7b1570d,
       extracted core).
   * - 14
     - A model fit with one step for each strip group, on a grid without
       ADCW 3, cannot tell group 3 from group 4 and is singular.
     - major
     - One capacitance for each group on, a tanh C-V law, and a grid of
       ten points on ADCW 1, 2, 4 and 5 with four VTUNE levels on each of
       ADCW 2 and 4. C0 and the varactor's mid value enter the frequency
       only as a sum, so the fit holds the mid value at half the span,
       and it keeps the C-V centre within the grid's VTUNE levels
       (doc/failures.rst, 6.1).
     - Row model_agreement at every corner: 0.115% worst (slow_hot), model
       against extracted core (model bench, clean-clone CI run of
       7b1570d). tests/model_test.tcl refuses a grid on one code or one
       VTUNE level as singular.
   * - R4
     - The tune, tail, detect and tanknoise benches repeat one RF-part
       fixture, so a change to it can miss a bench.
     - minor
     - One fixture, benches/rf_part.spice, included by all four.
     - Every bench that uses it runs in each sign-off run.
   * - R5
     - The tail and core benches still read the running tail drain as the
       tune bench once did, with the tank noise source on and Gear steps
       cut at 2 ps, which damp the tank (doc/failures.rst, 2.10 and 3.10).
       A larger amplitude would lower the tail drain minimum.
     - minor
     - None at this stop, because the effect is within 1 mV.
     - A copy of the tail bench with the source off and trapezoidal 0.5 ps
       steps read 109.2 mV at slow_cold, against 110.2 mV from the tail
       bench (``signoff sim``, extracted core, outside the project).

4. Findings on the drawn core
=============================

The drawn core and the widened band plan were read whole (layout script,
extracted netlist, configurations, benches, crossing script and pending
list), CI was run on a clean clone, and the start-up and tune benches were
run at corners and crossings beyond CI. The table gives each case with its
fix and the run that covers it, with that run's result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 15
     - The crossing run had its own judge. scripts/crossings.tcl read the
       limits file with a Tcl TOML reader, read the figures that signoff
       printed and judged each row, with 26 tests of that reader and
       judge, so a row form that the reader took differently would have
       been judged apart from the sign-off.
     - major
     - ``make crossings`` runs ``signoff run crossings/crossings.toml``,
       which includes signoff/vco12_crossings.toml and adds the other
       four crossings, the start-up and tail benches and their rows. The
       record is the tool's own table and values (doc/crossings.md,
       doc/crossings.csv). The script, its tests and their cases are
       removed.
     - ``make crossings`` at commit 564392e: SIGNOFF PASS, 11 of 11 rows
       at the eight crossings on the extracted core. Lowest band
       11.532 GHz (ss_bcs_hot_low), highest 12.452 GHz (ff_wcs_cold_high),
       least overlap 52.1 MHz (ff_bcs_hot_low), start-up 6.35 ns
       (ff_wcs_hot_low) and stress 1.433 V (ss_wcs_cold_high).
   * - 16
     - No planted layout slip was caught. The one layout fault, core_via,
       can only be caught by LVS, which stands open while the sign-off
       tool cannot read the isolbox.
     - major
     - A second layout fault, core_nbulay, leaves the generator's nBuLay
       unwidened (rule nmosi.d), with fails = "drc" in
       signoff/vco_core.toml. core_via and its tool row stay.
     - ``signoff run signoff/vco_core.toml``: core_nbulay caught, with
       four nmosi.d faults reported by the kit's DRC deck on the patched
       copy. In the clean-clone CI run of 7b1570d the faults item of
       vco_core reads 1 of 2 passed, core_nbulay caught and core_via open
       on its tool row.
   * - 17
     - The cell list was written in three configurations, so a block drawn
       later could get its layout key in one of them only.
     - minor
     - signoff/vco12.cells.toml holds [library] and every [[cell]] entry.
       signoff/vco12.toml and signoff/vco12_crossings.toml include it,
       and crossings/crossings.toml gets it through the latter.
     - Each run's cell file names vco_core as extracted by the project,
       in the tune runs of vco12_crossings and of crossings (266
       extracted capacitors, as in build/layout/vco_core.spice).
   * - 18
     - The crossing record said that its figures came from the schematic
       netlists, while the core in that run was the extracted layout.
     - minor
     - Goes with 15. The sign-off tool's status column still reads "met
       on the schematic" in a configuration of kind models, so the
       datasheet's section on the crossings states which netlist each
       block was.
     - Datasheet, section 14.
   * - 19
     - The main bench read the frequency from 10.2 to 16 ns while the
       varactor gates were still recovering from the enable step (time
       constant about 13 ns). Their mean in the window was about 0.39 V,
       not 0.55 V, so function_typical read 11.867 GHz where a 40 ns run
       heads for about 11.828 GHz.
     - major
     - The main deck holds EN high from the start, so there is no enable
       step, starts the tank from a 20 mV differential condition with
       the noise source off, and reads 48 periods from 11.5 ns with
       trapezoidal 0.5 ps steps (doc/failures.rst, 3.11). The two-run
       method of the tune deck cannot serve a deck with d_cosim, which
       starts only once a run. The model and pn benches have no d_cosim
       and read their transistor points with the two-run method of the
       tune deck.
     - ``signoff sim signoff/vco12.toml main --corner typical``: 11.8270
       GHz, with the gates at 0.561 and 0.558 V. A copy that reads from
       35.5 ns: 11.8271 GHz, gates at 0.552 V, so 0.1 MHz apart (extracted
       core). Clean-clone CI run of 7b1570d: function_typical 11.827 GHz,
       and fault buffer_load still caught (function_corners 0 mVpp at
       every corner). model_agreement 0.115% worst (slow_hot).

5. Findings on the model, logic and flow
========================================

The model, the pn, logic and flow benches, the sequencer change and the
two new planted faults were read as a whole (the diff from bca301f), and
CI was run on a clean clone of 7b1570d. The table gives each case with its
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 20
     - The phase-noise figure did not pass through the model. The pn
       bench evaluated Leeson's form itself, while model/vco12.va held
       its own copy of the form with the plan's terms (Q 9, 0.6 mW, F 4,
       300 kHz), so a change to either could leave the model's figure
       apart from the bench's.
     - minor
     - The pn bench hands its terms to the model and takes the model's
       pn_dbc as the tank term of its figures, after checking it against
       its own form within 0.01 dB at the model's frequency. The model's
       defaults are the terms at typical (doc/failures.rst, 6.3).
     - Clean-clone CI run of 7b1570d: phase_noise -105.08 dBc/Hz (model
       estimate, extracted core), and fault tail_fingers caught at
       -75.58 dBc/Hz.
   * - 21
     - Two readers of ngspice raw files stood side by side, and the
       stress reader took Inf and NaN as numbers, so the values of a
       diverged run were read as voltages. The model and pn benches each
       had their own ngspice runner, refusing different log lines, and
       their own copy of the RF part with $ROOT filled in.
     - minor
     - One reader (scripts/raw.tcl) serves the stress and phase-noise
       measurements and refuses non-finite values. One runner
       (scripts/ngspice.tcl) serves both command benches and refuses any
       error, abort, stalled step or KLU line, and writes the RF part.
     - tests/stress_test.tcl, tests/pn_test.tcl and
       tests/ngspice_test.tcl, and the stress, model and pn rows in the
       clean-clone CI run of 6c4bfa3.
   * - 22
     - Gating THERM and SO with RST_N adds a path from RST_N to every
       output, which an untimed reset pin would leave open.
     - minor
     - RST_N carries input delays against CLK, so the path from it to the
       outputs is timed with the output delays, and its release as
       recovery and removal.
     - Flow bench in the clean-clone CI run of 7b1570d: setup slack
       4.632 ns (slow) and 5.364 ns (fast), hold 0.374 ns and 0.098 ns,
       no route violation (routed sequencer).

6. Findings on the drawn buffer, detector and comparator
========================================================

The plan for drawing the buffer, the detector and the comparator was
reviewed from the specification, the plan and the landed design, and the
drawn blocks were then run in the whole circuit. The table gives each case
with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 27
     - Drawing a block drops the estimates of routes between blocks. Most
       of the leaves' wire loads were routes outside the cell (tank to
       buffer 3 fF and to detector 2 fF per side, buffer to doubler 4 fF,
       NBIAS 3 fF, DET and REF 5 fF each, VTH, CLK, TEST, CMP). The top
       level is SPICE, so without 5 fF per side on TP and TN every
       frequency would read about 35 MHz high.
     - major
     - Only the estimates of routes inside a drawn cell (the detector
       bases) go. Those between blocks stand in spice/vco12_rf.spice and
       in the load of each block bench (buffer, detector, latch) and of
       the core and comparator benches.
     - Every row of the macro with the four drawn blocks, and the three
       block benches, in the clean-clone CI run of commit a8a0fa3: vco12 and vco12_crossings SIGNOFF PASS
       with the four drawn blocks, function_typical 11.799 GHz and the
       least swing 473.4 mVpp (slow_hot); buffer_swing 536.7 mVpp,
       detector_margin 73.7 mV and comparator_decision 1 on the blocks
       alone. ``make crossings`` at a8a0fa3: SIGNOFF PASS, 11 of 11 rows.
   * - 28
     - The CI budget does not close. From 137.1 CPU-minutes, three block
       configurations and the later divider and tuning-gain benches give
       more than 150.
     - minor
     - The buffer_load fault runs on the buffer's own bench instead of
       the main bench at every corner, and the drawn buffer is simulated
       from a netlist with its fingers merged (174 devices become 5).
     - README table of the clean-clone CI run of commit a8a0fa3: 22 min 33 s and 148.3
       CPU-minutes on eight cores. The first run with the drawn blocks
       took 157.7, and the comparator was then also simulated from a
       merged netlist with a shorter offset ramp (doc/failures.rst,
       7.13).
   * - 30
     - The merged extractions of the core and the buffer simulated the
       kit's MOS model with its default pre_layout=1, which adds an
       allowance for wiring that the extraction already holds. With
       pre_layout=0 on the core, the main bench at typical read
       12.315 GHz where the project's netlist read 11.789 GHz. Scaled
       by the same ratio, the lowest band at fast_hot (11.333 GHz) would
       read about 11.84 GHz, over the 11.6 GHz edge.
     - major
     - The merge writes pre_layout=0, as the sign-off tool's own
       extraction does, and the line gap goes from 6.34 to 9.57 um to
       re-centre the bands (doc/failures.rst, 7.12).
     - the clean-clone CI run of commit a8a0fa3: tuning_low 11.262 GHz (fast_hot), tuning_high
       12.760 GHz (slow_cold), and 11.435 and 12.565 GHz at the binding
       crossings, 165 MHz inside each edge.

7. Findings on the running macro
================================

The table gives the cases found on the macro after the drawn blocks
landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 47
     - Tail surge at EN lifts the tank to 1.601 V (ss/bcs, 1.32 V,
       -40 C); the bench read 10 to 14 ns.
     - major
     - 14.7 pF on NBIAS; 40 um strip switches; 18 fF buffer coupling
     - From rest, both VTUNE ends: 1.465 V
   * - 48
     - Start-up was given from EN without saying that IREF must be on
       first; switched on with EN, the start fails 10 ns at slow_hot.
     - minor
     - Section 3 of the datasheet states the condition
     - Datasheet; every bench runs IREF from time zero
