# Coclite

Coclite is a 500 Mb/s optical receiver front end for IHP SG13G2 at 1.2 V
(1.08 to 1.32 V, -40 to 125 C). It takes the current of an external
photodiode and drives a CDR input with a limited differential CML signal.
Its main figure is a transimpedance of 4.0 kOhm, trimmed once at 27 C and
1.2 V by a 5-bit rppd feedback array and then held within 5%. Every block is
hand-written SPICE with sg13_lv MOS, rppd and cap_cmim (`ip/`).

```
 photodiode (Iph, 0.5 pF, 50 Ohm)          trim0..trim4
        |     +-------------------------------+
 iin ---+-----| tia main     out_m            |--+   +-----+   +-----+   +------------+
        |     | tia replica  out_r (0.5 pF in)|--+---| LA1 |---| LA2 |-+-| cml_buffer |--> outp, outn
        |     +-------------------------------+      +-----+   +-----+ |  +------------+   (100 fF each)
        |                  out_m, out_r --> atestp, atestn while test = 1 |
        +--< sink + pedestal <-- OTA integrator <-- low-pass <----------+  (offset loop, off while test = 1)
 bias: ibias (50 uA from the bench) mirrored into 25 uA branches for every block
```

## Results

Figures come from `signoff run signoff/coclite.toml` in a clean-clone run of
`.ci/run` at commit adf0ff2 (1707 s). A rerun at 427842e, whose only code change is
that dcoc_loop no longer prints a note in place of a figure, gave the same verdicts
in 1812 s. The TIA pair is simulated from
its layout, extracted by Magic with capacitance only
(`build/signoff/coclite/netlists/tia_pair.spice`); LA1, LA2, the buffer, the
offset loop and the bias are schematic netlists with estimated wire loads.
signoff's own table words every row "on the schematic" in a configuration of
kind models, whichever netlist a cell uses. Every bench first runs the
production trim at 27 C and 1.2 V on the same process corner, passive corner
and mismatch sample, and applies that code.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 125 C | slow |
| ss_cold | ss | 1.08 V | -40 C | slow |
| ff_cold | ff | 1.32 V | -40 C | fast |
| ff_hot_low (a crossing of our own) | ff | 1.08 V | 125 C | fast |

| Row | Limit | At tt | Worst (where) | Netlist | Status |
|---|---|---|---|---|---|
| transimpedance | 3.8 to 4.2 kOhm | 3.992 to 4.020 kOhm | 3.951 kOhm (ff_cold and ff_hot_low, 125 C, 1.08 V) | extracted pair | met |
| transimpedance_untrimmed | none | 4.011 kOhm | 3.567 to 4.416 kOhm over the corners | extracted pair | stretch, reported |
| bandwidth | at least 300 MHz | 399.4 MHz | 339.5 MHz (ss_hot, 5 uA) | extracted pair | met |
| bandwidth_1pf | at least 300 MHz | 294.5 MHz | 249.5 MHz (ff_hot_low) | extracted pair | stretch, missed at four corners |
| noise | at most 200 nA | 119.4 nA | 158.1 nA (ss_hot, 50 uA) | extracted pair | met |
| eye_height | at least 300 mV | 635.4 mV | 363.0 mV (ff_hot_low, 50 uA) | extracted pair | met |
| jitter | at most 0.25 UI | 0.0097 UI | 0.025 UI (ss_hot, 5 uA) | extracted pair | met |
| function_tt, function | 0 bits | 0 | 0 at every corner | extracted pair | met |
| offset | at most 0.5 uA | 0.130 uA (30 samples) | 0.130 uA (tt, 50 uA, sample 7) | extracted pair | met |
| supply_current | at most 10 mA | 3.840 mA | 3.840 mA (tt only) | extracted pair | met |
| tia_phase_margin | at least 50 deg | 65.4 deg (main 68.2) | 64.97 deg (ff_cold, replica) | extracted pair | met |
| dcoc_phase_margin | at least 60 deg | 73.7 deg | 65.35 deg (ff_cold, 50 uA) | extracted pair | met |
| dcoc_acquisition | at most 200 us | 62.4 us | 101.7 us (ss_cold, 50 uA) | extracted pair | met |
| dcoc_corner | at most 3937 kHz | 123.4 kHz | 232.1 kHz (ff_cold, 50 uA) | extracted pair | met |
| sensitivity | at most 6 uA pp | - | - | model | pending, the model is not built |
| model_noise_agreement | at most 15 % | - | - | model | pending, the model is not built |
| trim_yield | none | - | - | model | stretch, not measured |
| integrator_headroom | at least 50 mV | 348.7 mV | 200.3 mV (ff_hot_low, 0 uA) | extracted pair | met |
| offset_range_ends | at most 0.5 uA | 0.131 uA (30 samples) | 0.131 uA (tt, 55 uA) | extracted pair | met |
| eye_height_ambient | at least 300 mV | 635.3 mV | 362.9 mV (ff_hot_low, 55 uA) | extracted pair | met |
| jitter_ambient | at most 0.25 UI | 0.0093 UI | 0.0228 UI (ss_hot, 55 uA) | extracted pair | met |
| function_ambient | 0 bits | 0 | 0 at every corner | extracted pair | met |
| offset_extremes | at most 0.5 uA | - | 0.200 uA (ss_hot, 50 uA, 30 samples); 0.108 uA at ff_cold | extracted pair | met |
| transimpedance_mismatch | 3.8 to 4.2 kOhm | 3.964 to 4.027 kOhm (30 samples) | 3.964 kOhm (125 C, 1.08 V, sample 5) | extracted pair | met |
| eye_height_mismatch | at least 300 mV | 614.6 mV (10 samples, 5 uA) | tt only | extracted pair | met |
| function_mismatch | 0 bits | 0 (10 samples) | tt only | extracted pair | met |

The rows from integrator_headroom on are the project's own: the offset loop
at the ends of its range (0 and 55 uA of light) and mismatch at the extremes
and in the trim and the eye. Stretch rows gate nothing. The sensitivity and
model-agreement rows wait for the Python model of errors and noise, which is
not built yet, and stand in `signoff/pending` with the model and its planted
circuit fault. The planted fault swapped_dcoc_sense (the offset loop's sense
inputs swapped) is caught by integrator_headroom.

The crossings of process, supply, temperature and passives that the locked
corners leave out were run once outside CI on the schematic; their figures
are in `doc/design_notes.rst`. Only ff, 125 C, 1.08 V with fast passives
failed there (eye height), and it is now the corner ff_hot_low.

## Layout of the TIA pair

![TIA pair layout](doc/tia_pair_layout.png)

`layout/tia_pair.tcl` draws the main and replica TIA with their feedback
arrays from the kit's Magic generators in 148.13 um x 116.48 um
(17,254 um2). The two arrays share one row of 64 rppd units, interleaved
ABBA within each branch so that the main and replica branches share a
centroid, with dummies at both ends. The input devices and loads are ABBA
finger rows. `signoff run signoff/tia_pair.toml` gives SIGNOFF PASS: zero
DRC errors in the kit's KLayout deck, an LVS match, the row tia_match (main
against replica DC transimpedance at code 31, at most 0.5%, met at the four
locked corners) and the planted layout fault open_replica_unit (a replica
unit left unlinked) caught by LVS and by tia_match. `make layout` builds the
GDS under `build/layout/`, and `make layout-plot` redraws the picture.

## Using it

signoff is a tool the project needs: it runs the benches at every corner and
judges each figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
the pending list in `signoff/pending`.

On a fresh machine with ngspice, Magic, KLayout's Python module, the SG13G2
kit under `$PDK_ROOT` and signoff installed:

| What | Command |
|---|---|
| typical eye of the whole chain | `make eye` |
| layout of the TIA pair | `make layout` |
| the tests (unit tests, the layout, then signoff on every configuration) | `make test` |

`.ci/run` installs what the tests use and runs `make test`. `make plots`
redraws the datasheet plots in `doc/` from the last signoff run (it needs
matplotlib from PyPI).

## Contents

| Path | Contents |
|---|---|
| `ip/` | one block a file: tia, tia_pair, la_stage, cml_buffer, dcoc, bias, the wiring in coclite_core and the top level coclite_rx |
| `layout/` | Magic Tcl script of the TIA pair, the EXTBlock step for its rppd, the layout picture |
| `benches/` | ngspice decks, one a bench, and the generated PRBS7 stimulus |
| `coclite/` | PRBS7 stimulus, bandwidth, loop and eye measurements, production trim, bench runner |
| `signoff/` | the sign-off configurations of the chain and of the drawn pair, the locked limits and the pending list |
| `tests/` | unit tests with known answers, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, porting note, datasheet plots |

## Ports of coclite_rx

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iin | input | photodiode anode, photocurrent flows in, sits at about VGS of the TIA input device (0.48 to 0.64 V) |
| ibias | input | 50 uA reference driven in from vdd by the bench |
| trim0 to trim4 | input | feedback array code, trim4 the MSB, a 1 adds a branch and lowers Rf |
| test | input | 1 turns the offset loop off and puts the TIA outputs on atestp and atestn |
| atestp, atestn | output | main and replica TIA outputs for the production trim voltmeter |
| outp, outn | output | CML, about 330 mV per side, light drives outp high |

## Datasheet plots

Generated by `make plots` from the signoff run named above (extracted TIA pair).

![Eye at tt](doc/eye_tt.png)
![Chain response](doc/chain_ac.png)
![Held transimpedance](doc/transimpedance_held.png)
