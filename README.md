# vco12

vco12 is a 12 GHz differential Colpitts VCO hard macro in IHP SG13G2. It is
the local oscillator ahead of an on-chip doubler in a 24 GHz level-sensing
radar transceiver, and covers 11.6 to 12.4 GHz from 1.08 to 1.32 V and
-40 to 125 C. Its bands are stepped by a digitally controlled artificial
dielectric: seven thermometer-coded groups of Metal1 to Metal4 strips lie
under the transmission-line tank, and an NMOS switch grounds or floats each
group. A 3-bit ADCW selects one of eight overlapping bands (ADCW 0 is the
highest), and a MOS varactor tunes within each band. A self-test mode steps
all eight codes and shifts out an 8-bit amplitude pass mask.

The whole macro is built at transistor level. Leaf cells are xschem
schematics on the kit's devices, the levels above are hand-written SPICE,
and the self-test sequencer is SystemVerilog, simulated with the analog
blocks under ngspice's d_cosim in Icarus. The core (pair, varactors, tail
mirror and switches), the output buffer, the peak detector and the
comparator are drawn in Magic from the kit's device generators, and every
bench simulates their extraction. A Verilog-A model carries the
frequency against VTUNE and ADCW, the amplitude and the Leeson terms,
fitted at each corner from transistor runs, and the sequencer goes
through the kit's stock OpenROAD flow.

```
              VDD (centre tap)
                  |
        +---------+---------+     strip groups 1..7, P and N halves
        |     tank_line     |================================+
        |  0.46 nH, Q = 12  |                                |
        +--TP-----------TN--+                        +-------+--------+
           |             |                           | vco_core       |
           +------+------+-------------------------->| pair, varactors|<-- VTUNE (core_passives)
           |      |      |                           | tail mirror    |<-- IREF, EN
           |      |      |                           | 7 switches     |<-- THERM[6:0]
           |      |      |                           +----------------+
           |      |   cml_buffer ---> OUTP, OUTN (doubler, 40 fF per side)
           |   peak_detector ---> DET, REF ---> strongarm ---> CMP
           |                      VTH ---^                ^ CLK, TEST
     selftest (SystemVerilog): ADCW[2:0], TEST, CLK, RST_N, CMP ---> THERM[6:0], SO
```

## Results

The table gives the worst figure of each row of the specification, and of
the project's own rows, over the corners that the row covers. The figures
come from the `signoff run signoff/vco12.toml` of a clean-clone `.ci/run`
of commit eba8b64 on 2026-12-25, which ended SIGNOFF PASS. It simulated
the core, the output buffer, the peak detector and the comparator as
extracted from their layouts (Magic, flattened, the core with its isolbox
added back) and core_passives as a schematic, at typical, slow_cold,
slow_hot, fast_cold and fast_hot. The model rows compare the Verilog-A
model with the extracted blocks, the phase noise is a model estimate, the
logic rows come from the sequencer RTL in Icarus and the flow rows from
the routed sequencer.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| tuning_low, lowest frequency (ADCW 7) | at most 11.6 GHz | 11.339 GHz | fast_hot | extracted |
| tuning_high, highest frequency (ADCW 0) | at least 12.4 GHz | 12.680 GHz | slow_hot | extracted |
| band_order, frequency rises as ADCW falls | 1 | 1 | every corner | extracted |
| band_overlap, least adjacent overlap | at least 40 MHz | 78.3 MHz | fast_hot | extracted |
| swing, least output swing into 40 fF | at least 300 mVpp | 513.9 mVpp | slow_hot | extracted |
| startup, EN to 90% amplitude | at most 10 ns | 8.06 ns | slow_hot | extracted |
| supply_current | at most 14 mA | 7.13 mA | typical | extracted |
| selftest_running, mask | 255 | 255 | every corner | extracted |
| selftest_disabled, mask | 0 | 0 | every corner | extracted |
| selftest_mismatch, right decisions | 1 | 1 in 20 of 20 samples | typical | extracted |
| function_typical, frequency at ADCW 3, VTUNE 0.55 V | 11.6 to 12.4 GHz | 11.799 GHz | typical | extracted |
| function_corners, swing at ADCW 3, VTUNE 0.55 V | at least 300 mVpp | 651.1 mVpp | slow_hot | extracted |
| tail_headroom, at 1.08 V and -40 C | at least 0 mV | 94.7 mV | slow_cold | extracted |
| device_stress, at 1.32 V, VTUNE 0.1 V, from before EN | at most 1.5 V | 1.454 V | slow_cold | extracted |
| model_agreement, at ADCW 3, VTUNE 0.55 V | at most 1% | 0.101% | slow_hot | model against extracted |
| phase_noise, at 1 MHz | at most -95 dBc/Hz | -105.04 dBc/Hz | typical | model estimate |
| phase_noise_stretch (stretch) | at most -100 dBc/Hz | -105.04 dBc/Hz | typical | model estimate |
| logic_bench, failing cases | 0 | 0 | | RTL |
| logic_reset, unknown output bits | 0 | 0 | | RTL |
| flow_routing, route violations | 0 | 0 | | routed sequencer |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 4.632 ns, 0.374 ns | slow | routed sequencer |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 5.364 ns, 0.098 ns | fast | routed sequencer |
| startup_noise (own row), noise source over .noise | at most 1 | 0.909 | fast_cold | extracted |
| selftest_dead_top (own row), mask stopped at code 7 | 127 | 127 | every corner | extracted |
| comparator_offset (own row), 3 sigma of 20 samples | at most 25 mV | 10.9 mV | typical | extracted |
| selftest_mismatch_slow_hot (own row), right decisions | 1 | 1 in 20 of 20 samples | slow_hot | extracted |
| device_stress_vtune_high (own row), at 1.32 V, VTUNE 1.0 V, from before EN | at most 1.5 V | 1.465 V | slow_cold | extracted |

The planted faults tail_fingers and sequencer_step were caught in the
same run (phase_noise -78.90 dBc/Hz, logic_bench 14 failing cases).

The two stress benches run the whole circuit from rest through EN rising
and 19.5 ns beyond, at ADCW 0. The largest peak is the buffer's gate
node against its bulk at every corner, 5.4 to 12.1 ns after EN, except at
fast_hot and VTUNE 0.1 V, where it comes at the end of the run, 125 mV
under the limit. EN falling after a run is not held by a bench, and it
goes over 1.5 V at fast_cold in runs outside the sign-off
(signoff/pending).

The drawn blocks each have a configuration of their own, whose rows hold
the block alone on its extraction. In the same CI run each ended SIGNOFF
PASS, and the buffer and the comparator each caught their planted fault
(the detector has none).

| Configuration | Row | Limit | Worst | Corner |
|---|---|---|---|---|
| signoff/cml_buffer.toml | buffer_swing | at least 300 mVpp | 494.9 mVpp | slow_hot |
| signoff/peak_detector.toml | detector_margin | at least 25 mV | 73.7 mV | slow_hot |
| signoff/strongarm.toml | comparator_decision | 1 | 1 | every corner |
| signoff/vco_core.toml | tail_headroom (core bench) | at least 0 mV | 94.5 mV | slow_cold |

The buffer_load fault (a buffer load ten times too long) reads 0 mVpp at
every corner of the buffer's bench, strongarm_via (a missing via2 of the
latch's cross-coupling) fails LVS, and core_nbulay fails DRC. The
macro's least swing keeps 71% of margin over its 300 mVpp limit.

At the crossings of signoff/vco12_crossings.toml (same run, extracted
blocks) the lowest band reads 11.506 GHz at ss/bcs, 1.08 V, 125 C, and
the highest 12.491 GHz at ff/wcs, 1.32 V, -40 C, so the edges keep 94 and
91 MHz. The least overlap is 69.9 MHz at ff/wcs, 1.08 V, 125 C, the
device stress reads 1.450 V at VTUNE 0.1 V and 1.451 V at VTUNE 1.0 V,
both at ss/bcs, 1.32 V, -40 C, and the self-test decided right in 20 of
20 mismatch samples at ff/wcs, 1.08 V, 125 C, with running margins of
81.8 mV or more and disabled margins of 65.8 mV or more.

`make crossings` at commit 712f2db, which adds the other four crossings
and the start-up and tail benches, ended SIGNOFF PASS with 13 of 13 rows
met (extracted blocks) in 9 min 45 s on eight cores. Its least overlap is
68.5 MHz at ff/bcs, 1.08 V, 125 C, its slowest start 7.17 ns at ff/wcs,
1.08 V, 125 C, and its highest stress 1.465 V at ss/wcs, 1.32 V, -40 C
(VTUNE 1.0 V).

Open items are listed in [signoff/pending](signoff/pending): the two
rows of the drawn core that the sign-off tool cannot judge, so that
`signoff/vco_core.toml` ends SIGNOFF OPEN, and the stress with EN low
after a run, which no bench holds yet. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Tools

The project needs the tools of the `chip` machine image: ngspice 45 with
its XSPICE code models, xschem, Icarus Verilog, OpenVAF, Magic, KLayout
with its Python module (`$PYTHON_EXE`), Yosys, OpenROAD and the stock
OpenROAD flow scripts under `$FLOW_HOME`, Tcl with tcllib, GNU make and
the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot,
which it installs from Debian's gnuplot-nox. It also needs `signoff`, the project's
sign-off tool, which judges every row of the specification at every corner.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; a last
line of `SIGNOFF OPEN` means that everything that failed stands in the
pending list.

## Use

Two commands do all the set-up from a fresh clone. The first builds the
netlists and the sequencer image and runs the main job, the whole circuit
in normal mode at the typical corner (ADCW 3, VTUNE 0.55 V), printing its
frequency, swing and supply current. The second runs the project's own
tests, then `signoff run` on each configuration in `signoff/`, and prints
the pending list.

```
make main
make test
```

`make layout` draws the four blocks into build/layout (a GDS each, and the
merged extractions of the core, the buffer and the comparator that the
benches simulate), `make layout-NAME` draws one of them, `make picture`
renders each to doc/NAME_layout.png, and `make isolbox` checks the
isolbox of the drawn
core, which the sign-off tool's LVS cannot match.

`make model` compiles the Verilog-A model (part of `make build`), `make
flow` runs the stock OpenROAD flow on the sequencer into build/flow and
prints its route violations and slacks, and `make plots` runs the tune,
model, pn and startup benches at the typical corner and writes the PNG
plots under doc/, each stamped with its generator and commit.

CI runs `.ci/run`, which installs its packages and calls `make test`.

The last clean-clone run of `.ci/run` on record (commit 410f1b5, empty
HOME, 8 cores) took 23 min 32 s wall and 156.9 CPU-minutes of user time
(1.6 of system time), against the aims of 30 minutes and 150
CPU-minutes, so the CPU time is 6.9 minutes over its aim. Its
simulations and command benches ran for 158.1 minutes in all, read from
the start and end of each run's log, which counts the waits of runs that
shared the cores. Its figures are those of the run of eba8b64 above,
which took 152.0 CPU-minutes (22 min 37 s), and a run of 712f2db, whose
circuit and benches are the same, took 160.9 (23 min 46 s), so the figure
varies by about 6% from run to run. The two stress benches, which run
each VTUNE end from rest for 20 ns, take 32.9 of the bench-minutes, where
the one stress bench of the run of a8a0fa3, which read 4 ns at one end,
took 13.9. The shares of the benches were:

| Configuration | Bench | Minutes | Share |
|---|---|---|---|
| vco12 | selftest, five corners | 27.8 | 17.6% |
| vco12 | tune, five corners | 20.9 | 13.2% |
| vco12_crossings | tune, four crossings | 17.6 | 11.1% |
| vco12 | model, five corners | 14.6 | 9.2% |
| vco12 | stress_high, VTUNE 1.0 V, with its post step | 11.5 | 7.3% |
| vco12 | stress, VTUNE 0.1 V, with its post step | 11.2 | 7.1% |
| vco12_crossings | stress and stress_high, two crossings | 10.2 | 6.5% |
| vco12 | detect, 20 samples at typical and at slow_hot | 9.2 | 5.8% |
| vco12 | startup | 7.2 | 4.5% |
| vco12 | comparator, 20 samples | 6.9 | 4.4% |
| vco12 | main | 6.6 | 4.2% |
| vco12_crossings | detect, 20 samples | 4.3 | 2.7% |
| vco12 | tail, idd and tanknoise | 4.0 | 2.5% |
| vco12 | tail_fingers fault (pn) | 2.2 | 1.4% |
| vco_core | core bench and faults | 1.2 | 0.8% |
| cml_buffer, peak_detector, strongarm | block benches and faults | 1.1 | 0.7% |
| vco12 | flow | 0.9 | 0.6% |
| vco12 | pn | 0.8 | 0.5% |
| vco12 | logic and the sequencer_step fault | 0.0 | 0.0% |

The self-test bench is the largest share. The detector's extraction
holds 42 rppd body nodes that only capacitors reach, which cost it about
a fifth of its time. The DRC, LVS and extraction of the drawn blocks are
not in these minutes.

`make crossings` runs `signoff run crossings/crossings.toml` outside CI.
That configuration includes signoff/vco12_crossings.toml and adds the
other crossed corners (slow MOS with best-case passives and the reverse,
at the supply and temperature ends), with the shortest bench of each block.
The sign-off tool judges every row, and the target copies its table and
values to [doc/crossings.md](doc/crossings.md) and
[doc/crossings.csv](doc/crossings.csv), each headed by the commit and the
date of the run. It gives the tool four cores, or `CROSSINGS_CORES`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | Magic scripts of the drawn core, buffer, detector and comparator |
| spice/ | vco12_rf.spice (analog part), vco12.spice (top level), tank_line.spice |
| rtl/ | self-test sequencer and its d_cosim wrapper |
| tb/ | sequencer testbench, reset test and behavioural model of the analog side |
| model/ | Verilog-A model and its fit |
| flow/ | stock OpenROAD flow of the sequencer: settings, constraints, flow script |
| benches/ | ngspice decks and the Tcl command benches (model, pn, logic) |
| scripts/ | Tcl scripts behind the make targets, the stress, raw-file and Leeson measurements, the isolbox check and the finger merge of extracted netlists |
| signoff/ | configurations, cell list, locked limits, pending list |
| crossings/ | configuration of every crossed corner |
| doc/ | datasheet, design review, design failure notes |
| tests/ | own tests, cases/ and fixtures/ |
