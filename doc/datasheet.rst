.. ------------------------------------------------------------------------------
.. datasheet.rst  vco12 datasheet
.. ------------------------------------------------------------------------------

==========================================
vco12 12 GHz Colpitts VCO, IHP SG13G2
==========================================

1. Description
==============

vco12 is a differential Colpitts VCO hard macro for the local oscillator
of a 24 GHz level-sensing radar, ahead of an on-chip doubler. It covers
11.6 to 12.4 GHz from 1.08 to 1.32 V and -40 to 125 C in eight
overlapping bands.

The tank is a differential transmission line of 0.46 nH with its centre
tap at VDD and a Q of 12. Seven groups of Metal1 to Metal4 strips lie
under the line, and each group is split into a half under each conductor.
An NMOS switch joins the two halves of a group at the virtual ground, which
adds the group's coupling capacitance to the line. The thermometer-coded
ADCW therefore steps the effective permittivity of the line, and ADCW 0 is
the highest band. An NMOS varactor on each source of the core pair tunes
within a band, and the frequency falls as VTUNE rises.

The core is a cross-coupled sg13_lv NMOS pair in an isolated p-well, with
its gates at VDD through the line, C1 from each gate to its own source and
the varactors AC-coupled to the sources. A single-stage mirror from IREF
sets 2.0 mA in each tail, and EN closes a series switch in each tail.
14.7 pF on the mirror's gate line (NBIAS) hold it when the tails leave
triode as EN rises, so the tank starts without overshooting its settled
swing. An AC-coupled CML buffer with rppd loads drives the doubler. An
npn13G2 peak detector and a StrongARM comparator check the amplitude in
self-test.

2. Pins
=======

The macro has the pins below. Logic levels are VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for analog and logic
   * - VTUNE
     - analog in
     - fine tuning, 0.1 to 1.0 V
   * - IREF
     - analog in
     - 100 uA reference current, sunk by the mirror diode
   * - VTH
     - analog in
     - detector reference, 1.00 V. It must be held at 1.00 V whenever EN is
       high: left open or grounded, the detector bases swing below VSS and
       the npn collector to base exceeds 1.5 V.
   * - EN
     - logic in
     - high closes the core and buffer tail switches
   * - ADCW[2:0]
     - logic in
     - band select in normal mode
   * - TEST
     - logic in
     - high starts one self-test pass; low clears the sequencer
   * - CLK
     - logic in
     - 100 MHz self-test and comparator clock
   * - RST_N
     - logic in
     - asynchronous reset of the sequencer, active low
   * - OUTP, OUTN
     - analog out
     - CML outputs into the doubler input, 40 fF per side
   * - SO
     - logic out
     - serial pass mask

3. Operating conditions
=======================

The macro is specified over the conditions below. Every figure of this
datasheet holds over them unless a row names one corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference current into IREF
     - 
     - 100
     - 
     - uA
   * - Detector reference VTH, while EN is high
     - 
     - 1.00
     - 
     - V
   * - VTUNE
     - 0.1
     - 
     - 1.0
     - V
   * - VTUNE source resistance
     - 
     - 1
     - 
     - kohm
   * - Load on OUTP and OUTN, each
     - 
     - 40
     - 
     - fF
   * - CLK frequency in self-test
     - 
     - 100
     - 
     - MHz
   * - Edges of the logic inputs, through 50 ohm
     - 
     - 50
     - 
     - ps

IREF must be on, and the tail bias line NBIAS settled, before EN rises.
The start-up row holds from EN under that condition, which every bench
applies by running IREF from time zero. NBIAS carries the 14.7 pF of its
decoupling and the tail gates, which the 100 uA of IREF alone charges,
so with IREF switched on together with EN, or the macro powered up with
EN high, the start-up fails the 10 ns limit at slow_hot.

RST_N must be high in normal mode, because THERM is held at code 0 while
it is low. Process corners are those of the kit's models, with the
passives and the npn13G2 taken at the worst-case or best-case corner
that stresses the MOS corner (section 4), and at the other pairings in
section 14.

4. Performance
==============

The figures of this section come from the sign-off runs of the clean-clone CI run of commit eba8b64 on 2026-12-25
(``signoff run signoff/vco12.toml`` and ``signoff run
signoff/vco12_crossings.toml``). Both ended SIGNOFF PASS.
The first covers the five corners of the specification: typical (tt,
1.2 V, 27 C), slow_cold and slow_hot (ss, wcs passives, 1.08 V),
fast_cold and fast_hot (ff, bcs passives, 1.32 V). Each figure is the
worst over the corners that its row covers, at the corner named. Every
bench simulates the core, the buffer, the detector and the comparator as
extracted from their layouts, with core_passives as a schematic, and the
comparator bench holds the comparator and a detector replica alone. The model rows compare the Verilog-A model with
the extracted core, the phase noise is a model estimate (section 8), the
logic rows come from the sequencer RTL in Icarus and the flow rows from
the routed sequencer.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 12 18

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - tuning_low, lowest frequency (ADCW 7)
     - at most 11.6 GHz
     - 11.339 GHz
     - fast_hot
     - extracted, tune bench
   * - tuning_high, highest frequency (ADCW 0)
     - at least 12.4 GHz
     - 12.680 GHz
     - slow_hot
     - extracted, tune bench
   * - band_order, frequency rises as ADCW falls
     - 1
     - 1
     - every corner
     - extracted, tune bench
   * - band_overlap, least adjacent overlap
     - at least 40 MHz
     - 78.3 MHz
     - fast_hot
     - extracted, tune bench
   * - swing, least output swing into 40 fF
     - at least 300 mVpp
     - 513.9 mVpp
     - slow_hot
     - extracted, tune bench
   * - startup, EN to 90% amplitude
     - at most 10 ns
     - 8.06 ns
     - slow_hot
     - extracted, startup bench
   * - supply_current
     - at most 14 mA
     - 7.13 mA
     - typical
     - extracted, idd bench
   * - selftest_running, mask
     - 255
     - 255
     - every corner
     - extracted, selftest bench
   * - selftest_disabled, mask
     - 0
     - 0
     - every corner
     - extracted, selftest bench
   * - selftest_mismatch, right decisions
     - 1
     - 1 in 20 of 20 samples
     - typical
     - extracted, detect bench
   * - function_typical, frequency at ADCW 3, VTUNE 0.55 V
     - 11.6 to 12.4 GHz
     - 11.799 GHz
     - typical
     - extracted, main bench
   * - function_corners, swing at ADCW 3, VTUNE 0.55 V
     - at least 300 mVpp
     - 651.1 mVpp
     - slow_hot
     - extracted, main bench
   * - tail_headroom, at 1.08 V and -40 C
     - at least 0 mV
     - 94.7 mV
     - slow_cold
     - extracted, tail bench
   * - device_stress, at 1.32 V, VTUNE 0.1 V, from before EN
     - at most 1.5 V
     - 1.454 V
     - slow_cold
     - extracted, stress bench
   * - model_agreement, model against transistors at ADCW 3, VTUNE 0.55 V
     - at most 1%
     - 0.101%
     - slow_hot
     - model against extracted core, model bench
   * - phase_noise, at 1 MHz
     - at most -95 dBc/Hz
     - -105.04 dBc/Hz
     - typical
     - model estimate, extracted core, pn bench
   * - phase_noise_stretch (stretch)
     - at most -100 dBc/Hz
     - -105.04 dBc/Hz
     - typical
     - model estimate, pn bench
   * - logic_bench, failing cases
     - 0
     - 0
     - 
     - RTL in Icarus, logic bench
   * - logic_reset, unknown output bits
     - 0
     - 0
     - 
     - RTL in Icarus, logic bench
   * - flow_routing, route violations
     - 0
     - 0
     - 
     - routed sequencer, flow bench
   * - flow_setup_slow, flow_hold_slow
     - at least 0 ns
     - 4.632 ns, 0.374 ns
     - slow
     - routed sequencer, flow bench
   * - flow_setup_fast, flow_hold_fast
     - at least 0 ns
     - 5.364 ns, 0.098 ns
     - fast
     - routed sequencer, flow bench
   * - startup_noise (own row), noise source over .noise
     - at most 1
     - 0.909
     - fast_cold
     - extracted, tanknoise bench
   * - selftest_dead_top (own row), mask stopped at code 7
     - 127
     - 127
     - every corner
     - extracted, selftest bench
   * - comparator_offset (own row), 3 sigma of 20 samples
     - at most 25 mV
     - 10.9 mV
     - typical
     - extracted, comparator bench
   * - selftest_mismatch_slow_hot (own row), right decisions
     - 1
     - 1 in 20 of 20 samples
     - slow_hot
     - extracted, detect bench
   * - device_stress_vtune_high (own row), at 1.32 V, VTUNE 1.0 V, from
       before EN
     - at most 1.5 V
     - 1.465 V
     - slow_cold
     - extracted, stress_high bench

The stress benches run from rest with EN low, through EN rising and
for 19.5 ns after it, at ADCW 0, where the tank swings most. In every run
but one the largest peak is the buffer's gate node against its bulk and
the rppd bodies, 3.7 to 12.1 ns after EN. At ss MOS with bcs passives,
1.32 V and -40 C, VTUNE 0.1 V, it is the pair's drain to source (1.450 V,
7.6 ns after EN). At fast_hot and VTUNE 0.1 V the peak comes at the end
of the run, while the varactor gates still recover from the enable step,
125 mV under the limit. The case of EN falling after a run is not
held by these benches. Two runs outside the sign-off, at fast_cold, go
over 1.5 V there: the buffer gates reach 1.540 V for about 0.1 ns as EN
falls, and VTUNE moved from 0.1 to 1.0 V while EN is low lifts the
floating pair sources to 1.560 V. This stands as an open item in
signoff/pending.

The rows kept at the crossings of MOS against passives read as follows,
from the second run (extracted core). The crossings are ss_bcs_hot_low
(ss, bcs, 1.08 V, 125 C), ss_bcs_cold_high (ss, bcs, 1.32 V, -40 C),
ff_wcs_hot_low (ff, wcs, 1.08 V, 125 C) and ff_wcs_cold_high (ff, wcs,
1.32 V, -40 C). Both band edges keep 90 MHz or more beyond 11.6 and
12.4 GHz there. Section 14 gives the run at all eight crossings.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Crossing
   * - crossing_tuning_low, lowest frequency (ADCW 7)
     - at most 11.6 GHz
     - 11.506 GHz
     - ss_bcs_hot_low
   * - crossing_tuning_high, highest frequency (ADCW 0)
     - at least 12.4 GHz
     - 12.491 GHz
     - ff_wcs_cold_high
   * - crossing_band_order
     - 1
     - 1
     - every crossing
   * - crossing_band_overlap, least adjacent overlap
     - at least 40 MHz
     - 69.9 MHz
     - ff_wcs_hot_low
   * - crossing_swing, least output swing
     - at least 300 mVpp
     - 534.1 mVpp
     - ss_bcs_hot_low
   * - crossing_stress, VTUNE 0.1 V, at the two crossings at 1.32 V
     - at most 1.5 V
     - 1.450 V
     - ss_bcs_cold_high
   * - crossing_stress_vtune_high, VTUNE 1.0 V, at the same crossings
     - at most 1.5 V
     - 1.451 V
     - ss_bcs_cold_high
   * - selftest_mismatch_crossing, right decisions
     - 1
     - 1 in 20 of 20 samples
     - ff_wcs_hot_low

The detector margins without mismatch at ADCW 7 and VTUNE 0.1 V are given
below, from single ``signoff sim ... detect --samples 0`` runs of commit
712f2db (extracted blocks). The disabled margin does not depend on the
MOS corner, so it is least at 1.08 V and 125 C, at slow_hot and at
ff_wcs_hot_low alike. Typical and the fast corners were not run this way.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Running margin (mV)
     - Disabled margin (mV)
   * - slow_hot
     - 109.3
     - 73.7
   * - ff_wcs_hot_low
     - 92.9
     - 73.7

Over the 20 mismatch samples of the detect bench in the CI run, the
running margin is 169.0 mV or more at typical, 96.6 mV or more at
slow_hot and 81.8 mV or more at ff_wcs_hot_low, and the disabled margin
is 73.3 mV or more at typical and 65.8 mV or more at slow_hot and
ff_wcs_hot_low. Every decision is right. The own rows
selftest_mismatch_slow_hot and selftest_mismatch_crossing hold these
decisions. The drawn detector's bases carry about 4 fF more than the
schematic's estimate, which costs part of the running margin
(doc/failures.rst, 7.3), while the lower strip loss at ADCW 7 adds to it
(doc/failures.rst, 8.3).

The input-referred offset of the comparator over its 20 mismatch samples
has a mean of -0.75 mV and a sigma of 3.90 mV (comparator bench, same CI
run, extracted comparator). The own row comparator_offset holds the mean
plus 3 sigma, 10.9 mV, at 25 mV or less, so that with three sigma of the
detector's own margin spread at slow_hot (12.7 mV disabled, 22.3 mV
running) it fits within the least margins of 73.7 mV disabled and
109.3 mV running.

5. Band plan
============

The bands are listed below at the typical corner and at the two crossings
of MOS against passives where the plan lies highest (ss MOS, bcs
passives, 1.08 V, 125 C) and lowest (ff MOS, wcs passives, 1.32 V,
-40 C). Each band spans VTUNE 1.0 V (bottom) to 0.1 V (top). The figures
come from the tune bench of the clean-clone CI run of commit eba8b64 on 2026-12-25 (signoff/vco12.toml at typical and
signoff/vco12_crossings.toml at the crossings), with the core, the
buffer, the detector and the comparator extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - ADCW
     - Typical bottom (GHz)
     - Typical top (GHz)
     - ss, bcs, 1.08 V, 125 C bottom (GHz)
     - ss, bcs, 1.08 V, 125 C top (GHz)
     - ff, wcs, 1.32 V, -40 C bottom (GHz)
     - ff, wcs, 1.32 V, -40 C top (GHz)
   * - 0
     - 12.425
     - 12.825
     - 12.830
     - 13.170
     - 12.042
     - 12.491
   * - 1
     - 12.203
     - 12.587
     - 12.622
     - 12.951
     - 11.809
     - 12.240
   * - 2
     - 11.987
     - 12.357
     - 12.419
     - 12.737
     - 11.585
     - 11.998
   * - 3
     - 11.779
     - 12.136
     - 12.222
     - 12.529
     - 11.371
     - 11.768
   * - 4
     - 11.580
     - 11.925
     - 12.031
     - 12.329
     - 11.166
     - 11.549
   * - 5
     - 11.389
     - 11.722
     - 11.847
     - 12.136
     - 10.971
     - 11.340
   * - 6
     - 11.206
     - 11.527
     - 11.670
     - 11.950
     - 10.785
     - 11.140
   * - 7
     - 11.038
     - 11.350
     - 11.506
     - 11.779
     - 10.614
     - 10.958

The least overlap of adjacent bands is 138.3 MHz at typical, 102.9 MHz at
the high crossing and 169.3 MHz at the low one (all ADCW 5 and 6). ADCW 7
reaches down to 11.506 GHz at the high crossing and ADCW 0 up to
12.491 GHz at the low one, so the edges keep 94 and 91 MHz of spare. The
line gap of 8.80 um centres the plan between the two crossings with the
off capacitance and wiring of the 40 um strip switches (doc/failures.rst,
8.3).

6. Self-test
============

TEST is sampled on the rising edge of CLK. The sequence that follows is
counted in CLK cycles after that edge.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Cycles
     - THERM
     - Action
   * - 2k, 2k+1 (k = 0 to 7)
     - k groups on
     - the comparator decides on the edge that starts cycle 2k+1, and
       mask[k] is taken on the edge that ends it
   * - 16 to 23
     - ADCW pins
     - SO shows mask[0] first, one bit a cycle
   * - 24 on
     - ADCW pins
     - SO low until TEST falls

With TEST low the sequencer is held clear and THERM decodes the ADCW pins
combinationally, so normal mode needs no clock. A pass therefore starts
again after TEST falls and rises, even if CLK was stopped in between.

While RST_N is low, THERM is held at code 0 (every strip group off) and SO
is low, whatever CLK, TEST, CMP and ADCW do, so every output is known from
power-up. Code 0 is the code with which every pass begins. RST_N must
therefore be high in normal mode. RST_N and TEST both clear the sequencer
asynchronously, and their release must fall clear of a rising CLK edge,
as timed in section 6.1.

The detector bases are AC-coupled from the tank and biased at 0.893 VTH,
and the replica base sits at VTH. DET exceeds REF when the rectified
amplitude exceeds the 0.107 VTH between the two bases, less the smaller
base-emitter drop of the two followers, which share one emitter sink. The hold time constant is 1.7 to
2.6 ns, so a band that stops oscillating reads 0 at its own decision.

6.1 Sequencer timing
--------------------

The sequencer (rtl/selftest.sv) is placed and routed by the kit's stock
OpenROAD flow at 100 MHz with ``make flow`` (flow/flow.tcl), which the
flow bench runs in every sign-off. The flow repairs the slow corner
(1.08 V, 125 C) and the fast corner (1.32 V, -40 C) together, and each
corner is then timed alone on the routed layout with its extracted
parasitics and a derate of 5% on cells and nets (0.95 early, 1.05 late).
The inputs are constrained against CLK as below.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 38

   * - Pins
     - Max delay (ns)
     - Min delay (ns)
     - Reason
   * - TEST, RST_N, ADCW[2:0]
     - 2.0
     - 0.0
     - TEST and RST_N clear the sequencer, so their release is timed as
       recovery and removal instead of passing a synchroniser, which
       would start every pass two cycles late
   * - CMP
     - 3.0
     - 0.0
     - the detect bench reads CMP settled 3 ns after the deciding edge
   * - THERM[6:0], SO (output)
     - 2.0
     - 0.0
     - a fifth of the period for the strip drivers and the tester

The clock carries 0.1 ns of uncertainty. The table gives the worst slack
of each check from the flow bench in the clean-clone CI run of commit eba8b64 on 2026-12-25
(routed layout of the sequencer).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Setup (ns)
     - Hold (ns)
     - Recovery (ns)
     - Removal (ns)
   * - slow, 1.08 V, 125 C
     - 4.632
     - 0.374
     - 6.114
     - 0.922
   * - fast, 1.32 V, -40 C
     - 5.364
     - 0.098
     - 7.149
     - 0.323

Detailed routing ends with no violation. The cells cover 1448 um2,
placed at a core utilisation of 30% in a die of 9939 um2.

7. Model
========

model/vco12.va is a Verilog-A model of the macro, compiled by OpenVAF in
``make build``. Its frequency follows the tank:

.. math::

   f = \frac{1}{2 \pi \sqrt{L \, (C_0 + n \, C_s + C_v)}}, \qquad
   C_v = C_{v,mid} + \frac{C_{v,span}}{2} \tanh\frac{V_{TUNE} - V_{mid}}{V_{width}}

L is the 0.2244 nH of one half of the line (spice/tank_line.spice), n is
the number of strip groups on, decoded from the ADCW pins, and the
capacitances are per side. The fit holds C_v,mid at half the span, so C_0
includes the lower end of the varactor. The oscillator is a pair of
quadrature states built with ddt() and an amplitude-regulating term, since
OpenVAF supports continuous-time models only. OUTP and OUTN leave through
250 ohm with the fitted swing into 40 fF per side, so a doubler model can
load them. The Leeson terms (tank Q, carrier power, noise factor and
flicker corner) are parameters, and the model reports its phase noise at
a given offset as an operating-point value (pn_dbc).

The model bench fits C_0, C_s, the span, centre and width of the C-V law
and the swing at each corner from ten transistor points with settled
varactor gates. The points lie on ADCW 1, 2, 4 and 5, with four VTUNE
levels on each of ADCW 2 and ADCW 4, and none lies at ADCW 3 or at VTUNE
0.55 V. A transient of the model is
then compared with the transistors at that point. The table gives the fit
and the agreement at each corner from the sign-off run of the clean-clone CI run of commit eba8b64 on 2026-12-25
(``signoff run signoff/vco12.toml``), model against the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 12 8 9 10 8 7 8 9 8 8 7

   * - Corner
     - Error (%)
     - Model (GHz)
     - Transistors (GHz)
     - C0 (fF)
     - Cs (fF)
     - Cv span (fF)
     - Vmid (V)
     - Vwidth (V)
     - Swing (mVpp)
     - rms (MHz)
   * - typical
     - 0.084
     - 11.790
     - 11.800
     - 678.4
     - 28.00
     - 50.26
     - 0.262
     - 0.141
     - 852
     - 4.71
   * - slow_cold
     - 0.064
     - 11.600
     - 11.607
     - 696.2
     - 31.53
     - 50.50
     - 0.358
     - 0.132
     - 817
     - 5.71
   * - slow_hot
     - 0.101
     - 11.596
     - 11.607
     - 688.1
     - 32.11
     - 56.44
     - 0.238
     - 0.175
     - 643
     - 5.12
   * - fast_cold
     - 0.060
     - 11.969
     - 11.976
     - 671.1
     - 24.17
     - 44.45
     - 0.253
     - 0.118
     - 924
     - 4.40
   * - fast_hot
     - 0.062
     - 12.050
     - 12.057
     - 637.8
     - 24.91
     - 65.45
     - 0.100 (held)
     - 0.200
     - 701
     - 4.63

The plot shows the model at typical against the transistor points of the
tune bench (band edges) and the model bench (grid and comparison point),
from ``make plots``.

.. image:: tuning.png
   :width: 80%

At fast_hot the step of the C-V law lies at or below the lowest grid level
of 0.1 V, so the fit holds its centre at that level. The rms column is the
fit's residual over the ten grid points. The model's amplitude is one
value for all codes, the mean of the grid points, while the transistors
swing 818 to 889 mVpp across the grid points at typical.

8. Phase-noise estimate
=======================

ngspice has no periodic noise analysis, so the phase noise is a model
estimate in Leeson's form, with its terms taken from block simulations by
the pn bench at ADCW 3 and VTUNE 0.55 V on the extracted core:

.. math::

   L(f_m) = 10 \log_{10}\left[ \frac{2 F k T}{P_s}
   \left(1 + \left(\frac{f_0}{2 Q f_m}\right)^2\right)
   \left(1 + \frac{f_c}{f_m}\right)
   + \frac{K_{VCO}^2 \, S_v(f_m)}{2 f_m^2} \right]

The tank Q and its parallel resistance come from an .ac of the tank with
all its loads and the tails disabled, so that the pair adds its
capacitance and losses but no negative resistance. The carrier power is
the settled differential tank amplitude squared over twice that
resistance. The noise factor is the noise current across the tank in
.noise of the biased circuit over that of the resistance alone, and the
flicker corner is the offset at which the 1/f part of the core devices'
noise, referred to the tank, equals the white noise at the carrier. The
last term is the FM noise of the VTUNE source resistance and the varactor
bias resistors through the tuning gain measured between 0.50 and 0.60 V.
The bench hands the terms to the Verilog-A model, whose pn_dbc gives the
first term, and checks it against its own form within 0.01 dB. The
thermal noise of an rppd resistor in .noise is checked against 4kTR on
every run. The table gives the terms at typical from the sign-off run of
the clean-clone CI run of commit eba8b64 on 2026-12-25 (``signoff run signoff/vco12.toml``), a model estimate on the
extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Term
     - Value
   * - Frequency f0 (transistors), model frequency
     - 11.800 GHz, 11.792 GHz
   * - Tank Q, parallel resistance (differential)
     - 10.37, 352.0 ohm
   * - Differential tank amplitude (peak), carrier power Ps
     - 0.943 V, 1.26 mW (1.0 dBm)
   * - Noise factor F
     - 5.62 (7.5 dB)
   * - Flicker corner fc
     - 1.61 MHz
   * - Tuning gain KVCO
     - -116 MHz/V
   * - Tank term and FM term at 1 MHz
     - -105.07 dBc/Hz, -126.96 dBc/Hz
   * - L(100 kHz), L(1 MHz), L(10 MHz)
     - -76.91, -105.04, -128.55 dBc/Hz

The estimate meets the limit of -95 dBc/Hz at 1 MHz and the stretch row
of -100 dBc/Hz. The tail mirror outputs MT1 and MT2 give nearly all of
the 1/f noise referred to the tank, and the flicker term raises L(1 MHz)
by about 4 dB. .noise works about the DC operating point, so noise that
only the running oscillation folds to the carrier (tail noise near twice
the carrier, for example) is not in the estimate. The resonance of the
tank with the tails off lies at 11.99 GHz against 11.80 GHz running, and
the Q leaves out the running pair's output conductance, so it is slightly
high.

.. image:: phase_noise.png
   :width: 80%

9. Blocks
=========

The leaf cells are the following xschem schematics. The reason for each
size is noted beside the device in the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Main devices
   * - vco_core
     - pair 96 um / 0.13 um (2 x 24 fingers) in a 60.98 um x 7.96 um
       isolbox; varactors 184 um / 0.5 um (4 x 23 fingers); mirror unit
       8 um / 0.5 um, 20 units a tail; enable switches 80 um / 0.13 um;
       strip switches 40 um / 0.13 um
   * - core_passives
     - C1 0.255 pF, varactor coupling 2.9 pF and NBIAS decoupling
       14.7 pF (cap_cmim); VTUNE feeds 1.6 kohm, well feeds 10 kohm and
       strip returns 36 kohm (rppd)
   * - cml_buffer
     - coupling 18 fF, pair 12 um / 0.13 um in 2 um fingers, rppd
       loads 243 ohm, 30 mirror units, enable switch 80 um / 0.13 um
   * - peak_detector
     - coupling 59 fF (k of 0.89), npn13G2 followers, equal-unit rppd
       divider at 0.893 VTH (25 and 3 units), 42 kohm emitter sinks,
       38 fF hold caps
   * - strongarm
     - PMOS inputs 8 um / 0.5 um, latch 2 um / 0.26 um, clock gated by
       TEST, NOR SR latch behind inverter-pair buffers

The tank line (spice/tank_line.spice) is a lumped model outside the drawn
core. Its strip coupling of 62.2 fF per group half comes from the
TopMetal1 conductors over the Metal4 and Metal3 strips, with the oxide
thicknesses of the SG13G2 Process Specification (sections 1.1 and 2.16),
referred to the terminals by the linear voltage along the shorted line.

10. Core layout
===============

The core is drawn in Magic from the kit's device generators by
``make layout`` (layout/vco_core.tcl). It measures 110.8 um by 40.7 um and
has the pair along its top edge, where TP and TN leave for the line, and
the strip switch column on its right with the strip ports on its top
edge. Every device size is set in one table at the top of the script, so
that a change of the varactor or switch fingers redraws the core.

The picture below is rendered from the GDS by ``make picture``.

.. image:: vco_core_layout.png
   :width: 100%

10.1 Placement
--------------

The rows are placed from the line downwards as follows. Every device has
its own p-tap ring, and the rings of neighbours overlap.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Arrangement
   * - pair
     - M1 and M2 as two 24-finger segments each, ABBA, with a 2-finger dummy
       at each end, in the isolbox. The ntap ring is on VDD and the p-taps
       of the segments are the PW pin.
   * - enable
     - ME1 on the left and ME2 on the right, 40 fingers each, mirrored about
       the centre line
   * - mirror
     - three rows of fourteen 4-finger units with a dummy at each end. MB0
       is at the centre, MT1 and MT2 fill a checkerboard about it, and the
       unit beside MB0 is a dummy, so that each tail keeps 20 units.
   * - varactors
     - four columns of two 23-finger devices, MV1 in the outer columns and
       MV2 in the inner ones (ABBA in both rows)
   * - strip switches
     - MS1 to MS7 in one column, 20 fingers each

Dummies have gate, source and drain on VSS. The pair dummies sit in the
isolated p-well, whose bulk is PW, and LVS drops them as shorted devices.

10.2 Routing
------------

Source and drain fingers are strapped on Metal3 over each device. The
pair and the strip switches take their drain vias in the upper half of
each finger and their source vias in the lower half, which cuts the
drain-source coupling of a finger from 0.53 fF to 0.31 fF. Metal4 stubs
join the straps of the pair to four Metal3 tracks, TP and TN above the
well and SP and SN below it, each pair of tracks 1.4 um apart. The pair
gates are tapped once a segment, and EN joins the two enable switches
only at their inner ends. The enable switches reach SP and SN through
four stubs each. Each mirror row carries TLP and TLN on Metal3 straps 1 um
apart with the VSS strap between them, and the two straps end at the
mirror, where TLP and TLN rise on Metal4 over the end dummies to the
source straps of ME1 and ME2. VSS and NBIAS run on to risers at both
edges of the core. The lower varactor row swaps its gate bands, so that no
VGP band runs beside a VGN band. The strip switches bring SkP and SkN up
on Metal4 lines to the top edge of their column, where the strip ports are
labelled. Every pin of the schematic is labelled on metal in the top cell.
TLP and TLN are labelled too, so that benches can probe them.

10.3 Extracted capacitance
--------------------------

The table gives the capacitance of the tank and source nodes from a flat
Magic extraction of the drawn core (build/layout/vco_core.spice, written by
``make layout``). Magic gives one device a finger, and the script merges
parallel fingers into one device of the schematic's form (w the sum, ng
the count) and adds the isolbox. Each entry is the sum of the extracted
capacitors between the two nets, in fF. The capacitance inside the
devices' own model (overlap and junctions) is not included, although
part of the coupling between neighbouring fingers may also be in the
model's fringe capacitance.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Net
     - VSS
     - TP
     - TN
     - SP
     - SN
     - PW
     - other
     - total
   * - TP
     - 2.0
     - 
     - 13.5
     - 17.2
     - 5.2
     - 19.1
     - 1.0
     - 58.0
   * - TN
     - 4.0
     - 13.5
     - 
     - 5.3
     - 17.2
     - 18.5
     - 0.6
     - 59.1
   * - SP
     - 2.4
     - 17.2
     - 5.3
     - 
     - 2.9
     - 1.3
     - 31.0
     - 60.1
   * - SN
     - 2.4
     - 5.2
     - 17.2
     - 2.9
     - 
     - 0.8
     - 31.4
     - 60.0

Most of "other" on SP and SN is the enable switch itself, 24.8 fF to its
own source (TLP, TLN), which the closed switch shunts, and 5.6 fF to EN.
The tail drains carry 62 fF to VSS and 26 fF to NBIAS each, and 5.3 fF to
each other. The 266 extracted capacitors of the whole core sum to
935 fF, the figure that the sign-off tool reports as vco_core.wiring_fF
in the clean-clone CI run of commit eba8b64 on 2026-12-25. The strip
switch column carries about 3 fF more on each strip node than the
column of 28 um switches did. The estimates of the routes outside the
core (4 fF on each tank node, 3 fF on IREF, 1 fF on each strip tap) are
placed at the level
above, in the analog part of the macro.

10.4 Layout checks
------------------

The layout is clean in the kit's KLayout DRC deck. The kit's Magic rules
find no device in the deep nwell, so the isolbox of the schematic is added
to Magic's extraction, and sign-off compares that netlist with the
schematic. The kit's KLayout LVS deck recognises the isolbox but leaves its
NWell terminal on the nBuLay, which no rule joins to the ntap ring, and the
sign-off tool's schematic reader has no isolbox device, so the full LVS of
the layout is open. ``make isolbox`` stands in for the isolbox. It requires
the deck's extraction to hold exactly one isolbox, with the schematic's
area and perimeter within 0.5%, its well on PW and its substrate on VSS.

The generator's nBuLay ends 0.365 um inside the NWell ring, short of the
0.62 um overlap of rule nmosi.d, so the layout script widens it by 0.3 um.
Devices of 0.5 um length take their source and drain via1 over 70% or
80% of the finger, because the generator's full column leaves Metal2
0.15 um from the gate strap.

Two layout slips are planted in copies of the project by the sign-off of
the core. The first leaves out the via3 that joins the mirror drain riser
to the source strap of the enable switch ME1, which only LVS can find, so
its catch stands open while the LVS item does. The second leaves the
generator's nBuLay unwidened, and the kit's DRC deck reports four
nmosi.d faults around the isolated p-well.

10.5 Core sign-off
------------------

The core has its own configuration (signoff/vco_core.toml) with one row,
the tail headroom at 1.08 V and -40 C on the extracted core. The core
bench runs it with the tank line, core_passives, the buffer and the
detector around the core, at ADCW 7 and VTUNE 0.1 V. The table gives the
figures of ``signoff run signoff/vco_core.toml`` in the clean-clone CI run of commit eba8b64 on 2026-12-25, from the
extracted layout. The buffer and the detector around the core are
schematics in this bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner (at 1.08 V, -40 C)
     - Headroom (mV)
     - Limit (mV)
   * - typical
     - 133.1
     - at least 0
   * - slow_cold, slow_hot
     - 94.5
     - at least 0
   * - fast_cold, fast_hot
     - 178.4
     - at least 0

The headroom was 110.1 mV at slow_cold in the first release. It fell with
the change of the merged extraction to the kit's post-layout MOS model
(section 11.1) and with the re-centred lines, whose shares were not
separated.

10.6 Effect on the bands
------------------------

The drawn core lowers every band. The table is the record of the first
release (commit 7b1570d), which compared the tune bench at the typical
corner on the schematic core
(``signoff sim signoff/vco12.toml tune --corner typical --schematic``) and
on the extracted core, both with the band plan that was then centred on
the extraction. The schematic core carries no wire loads inside the core.
Since then the merged extraction takes the kit's post-layout MOS model and
the line is re-centred, so the extracted column no longer describes the
present design, whose bands section 5 gives. The comparison was not run
again.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (typical)
     - Schematic core
     - Extracted core
   * - tuning_low (ADCW 7, VTUNE 1.0 V)
     - 11.552 GHz
     - 11.067 GHz
   * - tuning_high (ADCW 0, VTUNE 0.1 V)
     - 14.160 GHz
     - 12.802 GHz
   * - band_overlap
     - 281.3 MHz
     - 109.1 MHz
   * - swing
     - 659.2 mVpp
     - 706.8 mVpp

11. Buffer, detector and comparator layouts
===========================================

The buffer, the detector and the comparator are drawn in Magic from the
kit's device generators, each by its own script (layout/cml_buffer.tcl,
layout/peak_detector.tcl and layout/strongarm.tcl), which ``make layout``
runs with the core. Each script holds its sizes in one table at the top,
equal to the schematic's, and no block holds an isolbox, so the sign-off
tool's own LVS (Magic and netgen) judges each one. Every configuration of
the macro simulates the extraction of all four drawn blocks. The wire
loads of routes inside a drawn block are in its extraction, while the
estimates of the routes between blocks stay in the analog part of the
macro (spice/vco12_rf.spice) and in the load of each block's bench, since
the top level is not drawn. They are 3 fF per side from the tank to the
buffer and 2 fF to the detector, 4 fF per output to the doubler, 3 fF on
NBIAS, 2 fF on EN, 5 fF each on DET, REF, CLK and TEST, 3 fF on VTH and
3 fF on CMP.

The table gives the size, the matching and the wiring capacitance of each
block, the last as the sign-off tool reports it (NAME.wiring_fF) from its
extraction in the clean-clone CI run of commit eba8b64 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 16 16 52 16

   * - Block
     - Size (um)
     - Matching
     - Wiring (fF)
   * - cml_buffer
     - 32.25 x 38.13
     - pair as two-finger units sharing their drains, M1 and M2
       alternating on one diffusion with a dummy finger at each end; R5
       and R6 side by side; C1 and C2 mirrored; OUTP and OUTN leaving on
       one axis; tail as 30 copies of the core's diode unit
     - 267.8
   * - peak_detector
     - 53.63 x 102.64
     - Q1, Q3 and Q2 in one row of the kit's npn13G2 cells with the
       replica in the middle; the 28 divider units common-centroid in one
       row with dummies at the ends and the centre; C1 and C2, and C3 and
       C4, mirrored
     - 480.1
   * - strongarm
     - 23.00 x 35.33
     - input pair as a cross-quad of two-finger halves with dummy fingers
       at both ends; the latch, reset and tail rows mirrored about the
       axis with dummies at the row ends; crossings of P1, P2, LN and LP
       only on Metal5
     - 100.2

The pictures below are rendered from the GDS by ``make picture``, the
buffer first, then the detector and the comparator.

.. image:: cml_buffer_layout.png
   :width: 45%

.. image:: peak_detector_layout.png
   :width: 45%

.. image:: strongarm_layout.png
   :width: 45%

11.1 Buffer
-----------

The pair's gates are strapped on Metal3, M1's above the row and M2's
below it, and the sources join on a Metal2 strap along the middle of the
row. Each drain leaves at the end of its finger away from its own gate,
so it crosses only the strap of the other device, which is in phase with
it. OUTN and OUTP each carry about 4.7 fF and GP and GN 4.1 fF of
wiring. Magic gives one device a finger, so the layout script also writes
a netlist whose parallel fingers are merged into devices of the
schematic's form (scripts/fingers.tcl, as for the core), which the sign-off
tool matches against the schematic and simulates. The bench runs in 0.5 s
a corner on it instead of 7 s. The kit's MOS model depends on the finger
count, and the tool's own extraction of one device a finger gives each
finger the outer fringe of a whole device, so it reads less: at typical,
598.4 mVpp against 673.8 mVpp on the merged netlist, in runs of the buffer
bench outside the sign-off with the 22 fF coupling of commit a8a0fa3.

The merged netlists of the core, the buffer and the comparator set the
kit's parameter pre_layout to 0, as the tool's own extraction does, so that the model does
not add its own allowance for wiring that the extraction already holds
(doc/failures.rst, 7.12).

11.2 Detector
-------------

The npn13G2 cells are the kit's own, read from its GDS library with their
layers kept, since the kit's DRC deck refuses the generator's. Their
substrate rings take contact strips and Metal1 from the script. The
rppd bodies get their EXTBlock layer as a read-only cell. The 25 units of
R1 and the 3 of R2 share one centroid in a row of 31 strips, with R2 at
offsets of -12, +5 and +7 pitches from the centre. The bases carry 4.7 to
4.9 fF of wiring, which costs about 17 mV of the running margin at typical
against the schematic's 1 fF estimate (doc/failures.rst, 7.3).

11.3 Comparator
---------------

The generator's own vias are off and the script places every via, since
the generator's Metal2 comes too close to the gate strap of the 0.5 um
devices. Every ring of a row takes the height of its tallest device so
that the shared contact bars of abutted rings line up. The routing was
balanced until the systematic offset of the extraction was +0.45 mV at
0.1 V of common mode and +0.25 mV at 0.45 V (ramp deck at typical, run
outside the sign-off). Like the buffer, the comparator is simulated from
a netlist that its layout script writes with the fingers merged. A planted
slip leaves out the via2 from the gate of M12 to the LP track of the
cross-coupling, and LVS refuses it.

11.4 Block sign-off
-------------------

Each block has its own configuration of kind analog
(signoff/cml_buffer.toml, signoff/peak_detector.toml and
signoff/strongarm.toml) with one row on the block alone. The table gives
the least figure of each over the five corners in the clean-clone CI run of commit eba8b64 on 2026-12-25, from the
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 36 22 20 22

   * - Row
     - Limit
     - Worst
     - Corner
   * - buffer_swing, drawn buffer alone
     - at least 300 mVpp
     - 494.9 mVpp
     - slow_hot
   * - detector_margin, drawn detector alone
     - at least 25 mV
     - 73.7 mV
     - slow_hot
   * - comparator_decision, drawn comparator alone
     - 1
     - 1
     - every corner

12. Verification
================

The analog benches are plain ngspice decks run by the sign-off tool at
each corner, and every one simulates the core, the buffer, the detector
and the comparator as extracted from their layouts. The model, pn, logic and flow benches are Tcl commands that the
sign-off tool runs. The table lists what each one holds.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Circuit
     - Figures
   * - tune
     - RF part with buffer, 40 fF loads, detector and comparator; 8 codes
       at VTUNE 0.1 and 1.0 V
     - f_low_ghz, f_high_ghz, monotonic, overlap_min_mhz, swing_min_mvpp,
       each band's edges and overlap
   * - main
     - whole circuit with the sequencer in d_cosim, ADCW 3, VTUNE 0.55 V,
       EN high from the start
     - freq_ghz, swing_mvpp
   * - startup
     - whole circuit from EN at ADCW 7, VTUNE 0.1 V, seeded tank noise
     - t90_ns
   * - tanknoise
     - RF part with the tails off, .noise referred to the tank noise source
     - source_share
   * - idd
     - whole circuit running
     - total_ma
   * - selftest
     - whole circuit, three passes: running, disabled, stopped at code 7
     - mask_running, mask_disabled, mask_dead_top
   * - detect
     - RF part at ADCW 7 and VTUNE 0.1 V, one decision running and one
       with EN low, 20 mismatch samples
     - correct, margin_running_mv, margin_disabled_mv
   * - comparator
     - strongarm fed through 3.6 kohm and 46 fF per input at the REF level
       of a detector replica, input ramped by 0.5 mV a clock cycle from
       -30 to +30 mV, 20 mismatch samples
     - offset_mv
   * - tail
     - RF part at ADCW 7, 1.08 V and -40 C, and a knee sweep of the mirror
     - sat_margin_mv
   * - core
     - the same circuit for the drawn core alone (configuration vco_core)
     - sat_margin_mv
   * - buffer
     - cml_buffer alone (configuration cml_buffer), inputs driven at
       0.33 V peak per side and 12.4 GHz through 160 ohm, 40 fF per output
     - swing_mvpp
   * - detector
     - peak_detector alone (configuration peak_detector), inputs driven at
       0.33 V peak per side and 11.6 GHz through 160 ohm and then stopped,
       read before the edge of a clocked comparator
     - margin_mv, running_mv, stopped_mv
   * - latch
     - strongarm alone (configuration strongarm) at 100 MHz, 25 mV of
       either sign at 0.1 and 0.45 V of common mode, into a kit buffer
     - correct
   * - stress, stress_high
     - whole circuit at 1.32 V and ADCW 0 from rest, EN rising at 0.5 ns,
       20 ns; VTUNE 0.1 V and 1.0 V; every terminal pair of every kit
       device
     - v_max
   * - model
     - RF part at ten grid points and at ADCW 3, VTUNE 0.55 V, then the
       Verilog-A model at that point
     - freq_err_pct, the fitted parameters
   * - pn
     - RF part at ADCW 3, VTUNE 0.55 V: .ac of the tank with the tails
       off, .noise of the biased circuit, three settled transients
     - l_1mhz_dbc, l_100khz_dbc, l_10mhz_dbc and the Leeson terms
   * - logic
     - sequencer RTL in Icarus around a behavioural model of the bands and
       the comparator (15 cases), and a reset test from unknown inputs
     - failures, reset_unknowns
   * - flow
     - stock OpenROAD flow of the sequencer, timed at its slow and fast
       corners
     - route_violations, setup, hold, recovery and removal slack at each
       corner

The plot shows the start of the startup bench at typical (whole circuit,
extracted blocks), from ``make plots``.

.. image:: startup.png
   :width: 80%

Devices are silent in transient, so the tank line carries a seeded
Gaussian noise current sized to its own loss at -40 C. The tanknoise bench
holds that source below the circuit's .noise figure at every corner, so no
start-up time is flattered. The tune, tail and detect benches also set a
20 mV differential initial condition, which shortens their settling.

The tune and detect benches start the oscillator from that condition alone
and switch the tank noise source off, because its 2 ps steps would cut
every time step short. Both integrate with the trapezoidal rule, which
does not damp the tank as Gear steps do. The tune bench steps by 0.5 ps,
and runs each point twice: a 1.5 ns run reads how far the running tank
pulls each varactor gate from VTUNE, and the second run starts each gate
that far the other way, so the gates begin near their settled level and
the frequency of 10 periods from 1 ns reads within 3 MHz of a 40 ns run.

The main bench cannot run twice, because d_cosim starts only once a
run. It holds EN high from the start, so that no enable step kicks the
varactor gates, and starts the tank from the same 20 mV condition with
the noise source off. It steps trapezoidally by 0.5 ps and reads 48
periods from 11.5 ns, when the pull of the running tank on the gates has
decayed to about 10 mV. At typical this reads within 0.1 MHz of a
run that reads from 35.5 ns.

The stress benches start from rest with EN low and read every time point
up to 19.5 ns after EN rises, so the recovery of the tails and of the
varactor gates from the enable step is read as well as the settled swing.
Each VTUNE end is its own deck for the same reason as above. They save
every node but the kit models' internal ones, and the measurement bounds
each terminal pair by the extremes of its two nodes before it scans the
pairs that can reach the worst one point by point, which gives the answer
of a full scan. The run after EN falls is not simulated by any bench
(section 4).

The detect bench steps by 2 ps. Each decision is taken on a CLK edge
through 50 ohm, 5 ns after the start, and CMP is read 3 ns after the edge
and again once CLK has fallen and the latch alone holds it. The latch
starts in the state opposite to the right decision, so CMP must change.

The comparator source impedance is that of the REF output of
peak_detector, from an .ac run at its operating point at typical (TP and TN
at VDD, VTH 1.00 V): 3.6 kohm at low frequency and 46 fF from 1 to 10 GHz.

The selftest bench enables the core only from 14 ns before each decision
(4 ns before its code begins) to 1 ns after it, so the core restarts for
every code. In the stopped pass EN falls as code 7 begins. The bench
replaces the tank source by bursts of the same density, 2 ns long and
20 ns apart, each starting 0.5 ns before an EN rise, so the time step can
grow while the core is off.
The core therefore starts in the band of the code before and steps to
its own band 4 ns later; a band change under a core that has run for a
whole code is not run by this bench. The bench runs at reltol 1e-3 with
trapezoidal steps, because Gear steps at that tolerance damp a start
that is still a few millivolts, and its first-pass margins at slow_hot
lie within 1.5 mV of a run at reltol 1e-4.

The logic bench runs the sequencer in Icarus at 100 MHz. Its model of the
analog side marks each band as running or stopped, and the comparator
decides on the rising CLK edge. It reads high only once a running band has
held for 8.1 ns, the slowest start, and CMP follows the edge by 0.3 ns.
THERM and SO are checked bit by bit at 1 ns and 9 ns into every cycle of
each pass. A failing case stays in the bench and is listed by name, and
the number of failing cases is the figure logic.failures. The cases are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What it holds
   * - running_all, running_none, dead_top
     - running masks 255, 0 and 127
   * - random_0 to random_7
     - random masks and ADCW codes from a fixed seed
   * - normal_decode
     - every ADCW code with TEST low, with CLK stopped and then running
   * - test_fall
     - TEST falls in cycle 9, the sequencer stays idle, and the next pass
       runs in full
   * - reset_mid_pass
     - RST_N falls in cycle 19, THERM shows code 0 and SO is low, and a
       full pass follows its release
   * - stopped_clock
     - CLK stops after a pass, TEST falls and rises while it is stopped,
       and the second pass runs

The reset test starts every input unknown and holds RST_N low. It then
checks each output bit alone for X or Z, 576 times in all: with every
other input unknown, across CLK edges, with CLK itself unknown, over 30
clocked cycles with TEST high, and over all 32 patterns of TEST, CMP and
ADCW. The count of unknown bits is logic.reset_unknowns.

13. Planted faults
==================

Each planted fault is a patch that the sign-off tool applies to a copy of
the project, rebuilds and runs against one row, and its first lines say
that it is a deliberate test bug. The table lists them with the result of
the clean-clone CI run of commit eba8b64 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 16 44 18 22

   * - Fault
     - Slip
     - Row
     - Result
   * - buffer_load (cml_buffer)
     - a load resistor of the output buffer entered 16 um long instead of
       1.6 um, in the schematic and the layout alike
     - buffer_swing
     - caught, 0 mVpp at all five corners
   * - tail_fingers
     - the tail mirror outputs MT1 and MT2 entered with 2 units where 20
       are meant, in the schematic and the layout alike, so the
       oscillation dies away
     - phase_noise (model estimate)
     - caught, -78.90 dBc/Hz
   * - sequencer_step
     - the band code taken from cycle[2:0] instead of cycle[3:1], so the
       sequencer steps every cycle
     - logic_bench
     - caught, 14 failing cases
   * - core_via (vco_core)
     - the via3 from the mirror drain riser to the source strap of ME1
       left out of the layout
     - lvs
     - open while the LVS item is (section 10.4)
   * - core_nbulay (vco_core)
     - the generator's nBuLay left unwidened
     - drc
     - caught, four nmosi.d errors of the kit's DRC deck
   * - strongarm_via (strongarm)
     - the via2 from the gate of M12 to the LP track of the latch's
       cross-coupling left out of the layout
     - lvs
     - caught, 25 nets in the layout against 24 in the schematic

14. Crossed corners
===================

The corners of the specification pair slow MOS devices with worst-case
passives and fast MOS devices with best-case ones. ``make crossings`` runs
the other pairings that the supply and temperature ranges allow at eight
crossings, outside CI. Its configuration (crossings/crossings.toml)
includes signoff/vco12_crossings.toml, whose four crossings and rows CI
holds on every landing, and adds four more crossings, the start-up and
tail benches, and rows with the limits of the specification's start-up,
tail, stress and self-test rows. The sign-off tool judges every row, and
its own table and values are the record (doc/crossings.md and
doc/crossings.csv, each headed by its commit and date).

The run at commit 712f2db ended SIGNOFF PASS, with all 13 rows met at
the eight crossings, in 9 min 45 s on eight cores (63.6 CPU-minutes). In
that run the core, the buffer, the detector and the comparator are
simulated from their extractions and core_passives is a schematic. The
tool's status column reads "met on the schematic" in a configuration of
kind models, but the cell files of its simulations name the four drawn
blocks as extracted. The table gives the worst figure of each row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Crossing
   * - lowest frequency (ADCW 7, VTUNE 1.0 V)
     - at most 11.6 GHz
     - 11.506 GHz
     - ss_bcs_hot_low
   * - highest frequency (ADCW 0, VTUNE 0.1 V)
     - at least 12.4 GHz
     - 12.491 GHz
     - ff_wcs_cold_high
   * - least adjacent overlap
     - at least 40 MHz
     - 68.5 MHz
     - ff_bcs_hot_low
   * - least swing
     - at least 300 mVpp
     - 534.1 mVpp
     - ss_bcs_hot_low
   * - start-up, EN to 90% amplitude
     - at most 10 ns
     - 7.17 ns
     - ff_wcs_hot_low
   * - tail headroom at 1.08 V and -40 C
     - at least 0 mV
     - 98.1 mV
     - ss_bcs_cold_low
   * - device stress at 1.32 V, VTUNE 0.1 V and 1.0 V
     - at most 1.5 V
     - 1.454 V, 1.465 V
     - ss_wcs_cold_high
   * - self-test decisions, with and without mismatch
     - 1
     - 1
     - every crossing
