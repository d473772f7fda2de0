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
mirror and switches) is drawn in Magic from the kit's device generators,
and every bench simulates its extraction.

```
              VDD (centre tap)
                  |
        +---------+---------+     strip groups 1..7, P and N halves
        |     tank_line     |================================+
        |  0.64 nH, Q = 12  |                                |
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
come from one run of `make test` in the working tree on 2026-12-23, whose
`signoff run signoff/vco12.toml` simulated the extracted core (Magic,
flattened, with the isolbox added back) and the schematics of the other
blocks at typical, slow_cold, slow_hot, fast_cold and fast_hot. The
schematic column gives the same row from `signoff sim` runs of the
schematic core on the same design. The Verilog-A model is not built yet.

| Row | Limit | Worst, extracted core | Corner | Schematic core |
|---|---|---|---|---|
| tuning_low, lowest frequency (ADCW 7) | at most 11.6 GHz | 10.628 GHz | fast_hot | 11.249 GHz |
| tuning_high, highest frequency (ADCW 0) | at least 12.4 GHz | 11.369 GHz, missed | slow_hot | 12.769 GHz |
| band_order, frequency rises as ADCW falls | 1 | 1 | every corner | 1 |
| band_overlap, least adjacent overlap | at least 40 MHz | 4.4 MHz, missed | fast_hot | 81.4 MHz |
| swing, least output swing into 40 fF | at least 300 mVpp | 549.6 mVpp | slow_hot | 527.5 mVpp |
| startup, EN to 90% amplitude | at most 10 ns | 3.19 ns | slow_hot | 4.59 ns |
| supply_current | at most 14 mA | 6.30 mA | typical | 6.27 mA |
| selftest_running, mask | 255 | 255 | every corner | |
| selftest_disabled, mask | 0 | 0 | every corner | |
| selftest_mismatch, right decisions | 1 | 1 in 20 of 20 samples | typical | |
| function_typical, frequency at ADCW 3, VTUNE 0.55 V | 11.6 to 12.4 GHz | 10.915 GHz, missed | typical | 11.794 GHz |
| function_corners, swing at ADCW 3, VTUNE 0.55 V | at least 300 mVpp | 661.1 mVpp | slow_hot | 666.4 mVpp |
| tail_headroom, at 1.08 V and -40 C | at least 0 mV | 148.4 mV | slow_cold | 98.3 mV |
| device_stress, at 1.32 V | at most 1.5 V | 1.434 V | slow_cold | 1.450 V |
| model_agreement | at most 1% | not built yet | | |
| phase_noise | at most -95 dBc/Hz | not built yet | typical | |
| phase_noise_stretch (stretch) | at most -100 dBc/Hz | not built yet | typical | |
| logic_bench, logic_reset | 0 | not built yet | | |
| flow_routing and the four slack rows | 0 violations, no negative slack | not built yet | | |
| startup_noise (own row), noise source over .noise | at most 1 | 0.900 | fast_cold | |
| selftest_dead_top (own row), mask stopped at code 7 | 127 | 127 | every corner | |
| comparator_offset (own row), 3 sigma of 20 samples | at most 25 mV | 11.2 mV | typical | |

The configuration signoff/vco12_crossings.toml holds the tuning, swing,
stress and self-test rows at the crossings where the first band plan
missed, and signoff/vco_core.toml the drawn core alone (DRC, extraction and
tail_headroom on the core bench). Their figures are in the datasheet.

Rows that are not met, and parts that are not built yet, are listed in
[signoff/pending](signoff/pending). The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Tools

The project needs the tools of the `chip` machine image: ngspice 45 with
its XSPICE code models, xschem, Icarus Verilog, Magic, KLayout with its
Python module (`$PYTHON_EXE`), Tcl, GNU make and the IHP
SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the project's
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

`make layout` draws the core into build/layout (GDS, Magic cells and the
extracted netlist that the benches simulate), `make picture` renders it to
doc/vco_core_layout.png, and `make isolbox` checks the isolbox of the
drawn core, which the sign-off tool's LVS cannot match.

CI runs `.ci/run`, which installs its packages and calls `make test`.

`make crossings` runs the shortest bench of each block once at the crossed
corners of `crossings/crossings.toml` (slow MOS with best-case passives and
the reverse, at the supply and temperature ends), outside CI, and writes
[doc/crossings.rst](doc/crossings.rst). It runs four benches at a time, or
`CROSSINGS_JOBS` of them.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | Magic script of the drawn core |
| spice/ | vco12_rf.spice (analog part), vco12.spice (top level), tank_line.spice |
| rtl/ | self-test sequencer and its d_cosim wrapper |
| benches/ | ngspice decks |
| scripts/ | Tcl scripts behind the make targets, the stress measurement and the isolbox check |
| signoff/ | configuration, locked limits, pending list |
| crossings/ | configuration of the crossed corners |
| doc/ | datasheet, design review, design failure notes |
| tests/ | own tests, cases/ and fixtures/ |
