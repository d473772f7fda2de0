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

The tank is a differential transmission line of 0.42 nH with its centre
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
sets 2.0 mA in each tail, and EN closes a series switch in each tail. An
AC-coupled CML buffer with rppd loads drives the doubler. An npn13G2 peak
detector and a StrongARM comparator check the amplitude in self-test.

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

RST_N must be high in normal mode, because THERM is held at code 0 while
it is low. Process corners are those of the kit's models, with the
passives and the npn13G2 taken at the worst-case or best-case corner
that stresses the MOS corner (section 4), and at the other pairings in
section 13.

4. Performance
==============

The figures of this section come from the sign-off runs of a clean-clone
``.ci/run`` of commit 7b1570d on 2026-12-24 (``signoff run
signoff/vco12.toml`` and ``signoff run signoff/vco12_crossings.toml``).
The first ended SIGNOFF PASS.
The first covers the five corners of the specification: typical (tt,
1.2 V, 27 C), slow_cold and slow_hot (ss, wcs passives, 1.08 V),
fast_cold and fast_hot (ff, bcs passives, 1.32 V). Each figure is the
worst over the corners that its row covers, at the corner named. Every
bench simulates the core as extracted from its layout, with the other
blocks as schematics, and the comparator bench holds the comparator and a
detector replica alone. The model rows compare the Verilog-A model with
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
     - 11.333 GHz
     - fast_hot
     - extracted, tune bench
   * - tuning_high, highest frequency (ADCW 0)
     - at least 12.4 GHz
     - 12.691 GHz
     - slow_cold
     - extracted, tune bench
   * - band_order, frequency rises as ADCW falls
     - 1
     - 1
     - every corner
     - extracted, tune bench
   * - band_overlap, least adjacent overlap
     - at least 40 MHz
     - 59.0 MHz
     - fast_hot
     - extracted, tune bench
   * - swing, least output swing into 40 fF
     - at least 300 mVpp
     - 392.6 mVpp
     - slow_hot
     - extracted, tune bench
   * - startup, EN to 90% amplitude
     - at most 10 ns
     - 8.84 ns
     - slow_hot
     - extracted, startup bench
   * - supply_current
     - at most 14 mA
     - 6.86 mA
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
     - 11.827 GHz
     - typical
     - extracted, main bench
   * - function_corners, swing at ADCW 3, VTUNE 0.55 V
     - at least 300 mVpp
     - 601.6 mVpp
     - slow_hot
     - extracted, main bench
   * - tail_headroom, at 1.08 V and -40 C
     - at least 0 mV
     - 110.2 mV
     - slow_cold
     - extracted, tail bench
   * - device_stress, at 1.32 V
     - at most 1.5 V
     - 1.433 V
     - slow_cold
     - extracted, stress bench
   * - model_agreement, model against transistors at ADCW 3, VTUNE 0.55 V
     - at most 1%
     - 0.115%
     - slow_hot
     - model against extracted core, model bench
   * - phase_noise, at 1 MHz
     - at most -95 dBc/Hz
     - -105.08 dBc/Hz
     - typical
     - model estimate, extracted core, pn bench
   * - phase_noise_stretch (stretch)
     - at most -100 dBc/Hz
     - -105.08 dBc/Hz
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
     - 0.887
     - fast_cold
     - extracted, tanknoise bench
   * - selftest_dead_top (own row), mask stopped at code 7
     - 127
     - 127
     - every corner
     - extracted, selftest bench
   * - comparator_offset (own row), 3 sigma of 20 samples
     - at most 25 mV
     - 11.2 mV
     - typical
     - schematic, comparator bench
   * - selftest_mismatch_slow_hot (own row), right decisions
     - 1
     - 1 in 20 of 20 samples
     - slow_hot
     - extracted, detect bench

The rows kept at the crossings of MOS against passives read as follows,
from the second run (extracted core). The crossings are ss_bcs_hot_low
(ss, bcs, 1.08 V, 125 C), ss_bcs_cold_high (ss, bcs, 1.32 V, -40 C),
ff_wcs_hot_low (ff, wcs, 1.08 V, 125 C) and ff_wcs_cold_high (ff, wcs,
1.32 V, -40 C). Both band edges keep 50 MHz or more beyond 11.6 and
12.4 GHz there. Section 13 gives the run at all eight crossings.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Crossing
   * - crossing_tuning_low, lowest frequency (ADCW 7)
     - at most 11.6 GHz
     - 11.532 GHz
     - ss_bcs_hot_low
   * - crossing_tuning_high, highest frequency (ADCW 0)
     - at least 12.4 GHz
     - 12.452 GHz
     - ff_wcs_cold_high
   * - crossing_band_order
     - 1
     - 1
     - every crossing
   * - crossing_band_overlap, least adjacent overlap
     - at least 40 MHz
     - 54.2 MHz
     - ff_wcs_hot_low
   * - crossing_swing, least output swing
     - at least 300 mVpp
     - 463.6 mVpp
     - ff_wcs_hot_low
   * - crossing_stress, strongest tank
     - at most 1.5 V
     - 1.415 V
     - ss_bcs_cold_high
   * - selftest_mismatch_crossing, right decisions
     - 1
     - 1 in 20 of 20 samples
     - ff_wcs_hot_low

The detector margins without mismatch at ADCW 7 and VTUNE 0.1 V are given
below, from single ``signoff sim signoff/vco12.toml detect --samples 0``
runs of commit 11c51b2 (extracted core), whose detect circuit the later
commits leave unchanged. The disabled margin does not
depend on the MOS corner, so it is least at 1.08 V and 125 C, at slow_hot
and at ff_wcs_hot_low alike.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Running margin (mV)
     - Disabled margin (mV)
   * - typical
     - 170.0
     - 79.1
   * - slow_hot
     - 63.4
     - 73.7
   * - fast_cold
     - 217.6
     - 82.0

Over the 20 mismatch samples of the detect bench in the CI run, the
running margin is 163.1 mV or more at typical, 52.5 mV or more at
slow_hot and 65.6 mV or more at ff_wcs_hot_low, and the disabled margin
is 70.6 mV or more at typical and 62.2 mV or more at slow_hot and
ff_wcs_hot_low. Every decision is right. The own rows
selftest_mismatch_slow_hot and selftest_mismatch_crossing hold these
decisions.

The input-referred offset of the comparator over its 20 mismatch samples
has a mean of 0.78 mV and a sigma of 3.48 mV (comparator bench, same CI
run). The own row comparator_offset holds the mean plus 3 sigma, 11.2 mV,
at 25 mV or less, so that with three sigma of the detector's own margin
spread at slow_hot (23.1 mV) it fits within the least margin of 63.4 mV.

5. Band plan
============

The bands are listed below at the typical corner and at the two crossings
of MOS against passives where the plan lies highest (ss MOS, bcs
passives, 1.08 V, 125 C) and lowest (ff MOS, wcs passives, 1.32 V,
-40 C). Each band spans VTUNE 1.0 V (bottom) to 0.1 V (top). The typical
figures come from the tune bench of the clean-clone CI run of 7b1570d,
and the crossings from the tune bench of ``make crossings`` at commit
564392e, all on the extracted core.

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
     - 12.440
     - 12.802
     - 12.841
     - 13.155
     - 12.052
     - 12.452
   * - 1
     - 12.223
     - 12.571
     - 12.640
     - 12.945
     - 11.826
     - 12.210
   * - 2
     - 12.011
     - 12.347
     - 12.442
     - 12.737
     - 11.606
     - 11.975
   * - 3
     - 11.806
     - 12.130
     - 12.248
     - 12.534
     - 11.396
     - 11.751
   * - 4
     - 11.609
     - 11.921
     - 12.058
     - 12.336
     - 11.194
     - 11.535
   * - 5
     - 11.418
     - 11.720
     - 11.874
     - 12.144
     - 11.000
     - 11.329
   * - 6
     - 11.235
     - 11.527
     - 11.696
     - 11.959
     - 10.815
     - 11.132
   * - 7
     - 11.067
     - 11.351
     - 11.532
     - 11.788
     - 10.645
     - 10.952

The least overlap of adjacent bands is 109.1 MHz at typical (ADCW 5 and
6), 84.2 MHz at the high crossing and 132.2 MHz at the low one (both
ADCW 5 and 6). ADCW 7 reaches down to 11.532 GHz at the high crossing and
ADCW 0 up to 12.452 GHz at the low one.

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
of each check from the flow bench in the clean-clone CI run of 7b1570d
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

L is the 0.2094 nH of one half of the line (spice/tank_line.spice), n is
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
and the agreement at each corner from the sign-off run of a clean-clone ``.ci/run`` of commit 7b1570d (``signoff run signoff/vco12.toml``) (model against the
extracted core).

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
     - 0.089
     - 11.816
     - 11.826
     - 730.2
     - 29.48
     - 48.31
     - 0.266
     - 0.138
     - 802
     - 4.69
   * - slow_cold
     - 0.084
     - 11.652
     - 11.662
     - 744.3
     - 33.23
     - 49.13
     - 0.362
     - 0.126
     - 766
     - 5.17
   * - slow_hot
     - 0.115
     - 11.661
     - 11.674
     - 735.3
     - 33.64
     - 54.56
     - 0.243
     - 0.169
     - 597
     - 5.57
   * - fast_cold
     - 0.063
     - 11.949
     - 11.957
     - 727.6
     - 25.53
     - 42.98
     - 0.257
     - 0.116
     - 858
     - 4.22
   * - fast_hot
     - 0.065
     - 12.030
     - 12.038
     - 693.4
     - 26.19
     - 64.37
     - 0.100 (held)
     - 0.202
     - 649
     - 4.27

The plot shows the model at typical against the transistor points of the
tune bench (band edges) and the model bench (grid and comparison point),
from ``make plots``.

.. image:: tuning.png
   :width: 80%

At fast_hot the step of the C-V law lies at or below the lowest grid level
of 0.1 V, so the fit holds its centre at that level. The rms column is the
fit's residual over the ten grid points. The model's amplitude is one
value for all codes, the mean of the grid points, while the transistors
swing 743 to 864 mVpp across the codes at typical.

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
every run. The table gives the terms at typical from the sign-off run of a clean-clone ``.ci/run`` of commit 7b1570d (``signoff run signoff/vco12.toml``) (model
estimate, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Term
     - Value
   * - Frequency f0 (transistors), model frequency
     - 11.826 GHz, 11.818 GHz
   * - Tank Q, parallel resistance (differential)
     - 9.99, 318.1 ohm
   * - Differential tank amplitude (peak), carrier power Ps
     - 0.895 V, 1.26 mW (1.0 dBm)
   * - Noise factor F
     - 5.23 (7.2 dB)
   * - Flicker corner fc
     - 1.56 MHz
   * - Tuning gain KVCO
     - -109 MHz/V
   * - Tank term and FM term at 1 MHz
     - -105.11 dBc/Hz, -127.50 dBc/Hz
   * - L(100 kHz), L(1 MHz), L(10 MHz)
     - -76.99, -105.08, -128.52 dBc/Hz

The estimate meets the limit of -95 dBc/Hz at 1 MHz and the stretch row
of -100 dBc/Hz. The tail mirror outputs MT1 and MT2 give nearly all of
the 1/f noise referred to the tank, and the flicker term raises L(1 MHz)
by about 4 dB. .noise works about the DC operating point, so noise that
only the running oscillation folds to the carrier (tail noise near twice
the carrier, for example) is not in the estimate. The resonance of the
tank with the tails off lies at 12.04 GHz against 11.83 GHz running, and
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
       strip switches 28 um / 0.13 um
   * - core_passives
     - C1 0.255 pF and varactor coupling 2.9 pF (cap_cmim); VTUNE feeds
       1.6 kohm, well feeds 10 kohm and strip returns 36 kohm (rppd)
   * - cml_buffer
     - coupling 19 fF, pair 12 um / 0.13 um, rppd loads 243 ohm, 30
       mirror units, enable switch 80 um / 0.13 um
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
``make layout`` (layout/vco_core.tcl). It measures 107.7 um by 40.7 um and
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
     - MS1 to MS7 in one column, 14 fingers each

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
895 fF, the figure that the sign-off tool reports as vco_core.wiring_fF.
Of these, 554 fF lie between a net and VSS and 341 fF between two other
nets. The estimates of the routes outside the core (4 fF on each tank
node, 3 fF on IREF, 1 fF on each strip tap) are placed at the level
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
figures of ``signoff run signoff/vco_core.toml`` in the clean-clone CI run
of 7b1570d, from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner (at 1.08 V, -40 C)
     - Headroom (mV)
     - Limit (mV)
   * - typical
     - 148.3
     - at least 0
   * - slow_cold, slow_hot
     - 110.1
     - at least 0
   * - fast_cold, fast_hot
     - 193.0
     - at least 0

The headroom is less than on the first drawn core (161.3 mV at slow_cold),
because the enable switches are half as wide and the tails carry 2.0 mA
instead of 1.7 mA.

10.6 Effect on the bands
------------------------

The drawn core lowers every band. The table compares the tune bench at
the typical corner on the schematic core
(``signoff sim signoff/vco12.toml tune --corner typical --schematic``) and
on the extracted core (clean-clone CI run of 7b1570d), both with the band
plan that is centred on the extraction. The schematic core carries no wire
loads inside the core.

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

11. Verification
================

The analog benches are plain ngspice decks run by the sign-off tool at
each corner, and every one simulates the core as extracted from its
layout. The model, pn, logic and flow benches are Tcl commands that the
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
   * - stress
     - whole circuit at 1.32 V, every terminal pair of every kit device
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
extracted core), from ``make plots``.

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
held for 7.3 ns, the slowest start, and CMP follows the edge by 0.3 ns.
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

12. Planted faults
==================

Each planted fault is a patch that the sign-off tool applies to a copy of
the project, rebuilds and runs against one row, and its first lines say
that it is a deliberate test bug. The table lists them with the result of
the clean-clone CI run of commit 7b1570d.

.. list-table::
   :header-rows: 1
   :widths: 16 44 18 22

   * - Fault
     - Slip
     - Row
     - Result
   * - buffer_load
     - a load resistor of the output buffer drawn 16 um long instead of
       1.6 um
     - function_corners
     - caught, 0 mVpp at all five corners
   * - tail_fingers
     - the tail mirror outputs MT1 and MT2 entered with 2 units where 20
       are meant, in the schematic and the layout alike, so the
       oscillation dies away
     - phase_noise (model estimate)
     - caught, -75.58 dBc/Hz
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

13. Crossed corners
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

The run at commit 564392e ended SIGNOFF PASS, with all 11 rows met at the
eight crossings. In that run the core is its extracted layout and the
other blocks are schematics. The tool's status column reads "met on the
schematic" in a configuration of kind models, but the cell file of each of
its 49 simulations names vco_core as extracted by the project.

