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
the project's own rows, over the corners that the row covers. Each comes
from one sign-off run of the schematic (`signoff run signoff/vco12.toml`
at typical, slow_cold, slow_hot, fast_cold and fast_hot), made before the
core was drawn. The last row comes from `signoff run signoff/vco_core.toml`
on the extracted core. The Verilog-A model is not built yet.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| tuning_low, lowest frequency (ADCW 7) | at most 11.6 GHz | 11.538 GHz | fast_hot | schematic, tune bench |
| tuning_high, highest frequency (ADCW 0) | at least 12.4 GHz | 12.723 GHz | slow_hot | schematic, tune bench |
| band_order, frequency rises as ADCW falls | 1 | 1 | every corner | schematic, tune bench |
| band_overlap, least adjacent overlap | at least 40 MHz | 124.7 MHz | fast_hot | schematic, tune bench |
| swing, least output swing into 40 fF | at least 300 mVpp | 579.6 mVpp | slow_hot | schematic, tune bench |
| startup, EN to 90% amplitude | at most 10 ns | 3.31 ns | slow_hot | schematic, startup bench |
| supply_current | at most 14 mA | 5.86 mA | typical | schematic, idd bench |
| selftest_running, mask | 255 | 255 | every corner | schematic, selftest bench |
| selftest_disabled, mask | 0 | 0 | every corner | schematic, selftest bench |
| selftest_mismatch, right decisions | 1 | 1 in 20 of 20 samples | typical | schematic, detect bench |
| function_typical, frequency at ADCW 3, VTUNE 0.55 V | 11.6 to 12.4 GHz | 11.944 GHz | typical | schematic, main bench |
| function_corners, swing at ADCW 3, VTUNE 0.55 V | at least 300 mVpp | 670.5 mVpp | slow_hot | schematic, main bench |
| tail_headroom, at 1.08 V and -40 C | at least 0 mV | 108.0 mV | slow_cold | schematic, tail bench |
| device_stress, at 1.32 V | at most 1.5 V | 1.444 V | slow_cold | schematic, stress bench |
| model_agreement | at most 1% | not built yet | | model |
| phase_noise | at most -95 dBc/Hz | not built yet | typical | model estimate |
| phase_noise_stretch (stretch) | at most -100 dBc/Hz | not built yet | typical | model estimate |
| logic_bench, logic_reset | 0 | not built yet | | Icarus |
| flow_routing and the four slack rows | 0 violations, no negative slack | not built yet | | OpenROAD |
| startup_noise (own row), noise source over .noise | at most 1 | 0.916 | fast_cold | schematic, tanknoise bench |
| selftest_dead_top (own row), mask stopped at code 7 | 127 | 127 | every corner | schematic, selftest bench |
| tail_headroom of the drawn core, at 1.08 V and -40 C | at least 0 mV | 161.3 mV | slow_cold | extracted layout, core bench |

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
