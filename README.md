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

Figures come from the schematic netlists (no block is drawn yet), from the
run `signoff run signoff/coclite.toml` of this tree. Every bench first runs
the production trim at 27 C and 1.2 V on the same process corner, passive
corner and mismatch sample, and applies that code. Corners: tt (1.2 V,
27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V,
-40 C), with slow passives at ss and fast ones at ff.

| Row | Limit | At tt | Worst corner | Status |
|---|---|---|---|---|
| transimpedance | at least 3.8, at most 4.2 kOhm | 3.992 to 4.02 kOhm | 3.9516 kOhm (ff_cold temp=125 vdd=1.08) | met |
| transimpedance_untrimmed | no limit kOhm | 4.011 kOhm | 4.0107 kOhm (tt) | measured on the schematic (stretch) |
| bandwidth | at least 300 MHz | 443.1 MHz | 389.19 MHz (ss_hot iavg=5u) | met |
| bandwidth_1pf | at least 300 MHz | 298.6 MHz | 259.75 MHz (ss_hot cpd=1p) | missed on the schematic (stretch) |
| noise | at most 200 nA | 110.9 nA | 142.94 nA (ss_hot iavg=50u) | met |
| eye_height | at least 300 mV | 486.2 mV | 367.61 mV (ss_hot iavg=50u) | met |
| jitter | at most 0.25 UI | 0.0052 UI | 0.0104 UI (ss_hot iavg=5u) | met |
| function_tt | at most 0 | 0 | 0 (tt iavg=5u) | met |
| function | at most 0 | 0 | 0 (tt iavg=5u) | met |
| offset | at most 0.5 uA | 0.1849 uA | 0.18488 uA (tt iavg=50u sample 22) | met |
| supply_current | at most 10 mA | 4.411 mA | 4.4109 mA (tt) | met |
| tia_phase_margin | at least 50 deg | 74.91 deg | 73.15 deg (ff_cold iavg=5u) | met |
| dcoc_phase_margin | at least 60 deg | 73.47 deg | 65.78 deg (ff_cold iavg=50u) | met |
| dcoc_acquisition | at most 200 us | 62.33 us | 101.67 us (ss_cold iavg=50u) | met |
| dcoc_corner | at most 3937 kHz | 126.3 kHz | 232 kHz (ff_cold iavg=50u) | met |
| sensitivity | at most 6 uA | - | - | pending (model not built) |
| model_noise_agreement | at most 15 % | - | - | pending (model not built) |
| trim_yield | no limit % | - | - | not measured (stretch) |
| integrator_headroom | at least 50 mV | 348.7 mV | 276.19 mV (ss_cold iavg=55u) | met |
| offset_range_ends | at most 0.5 uA | 0.1856 uA | 0.18559 uA (tt iavg=55u sample 22) | met |
| eye_height_ambient | at least 300 mV | 486.1 mV | 367.5 mV (ss_hot iavg=55u) | met |
| jitter_ambient | at most 0.25 UI | 0.0048 UI | 0.0086 UI (ss_hot iavg=55u) | met |
| function_ambient | at most 0 | 0 | 0 (tt iavg=55u) | met |

The rows from integrator_headroom on are the project's own: the offset loop
at the ends of its range (0 and 55 uA of light). Stretch rows gate nothing.
The sensitivity and model-agreement rows wait for the Python model, which is
not built yet, and stand in `signoff/pending` with the layout of the TIA pair
and the planted faults still to come.

## Using it

signoff is a tool the project needs: it runs the benches at every corner and
judges each figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
the pending list in `signoff/pending`.

On a fresh machine with ngspice, the SG13G2 kit under `$PDK_ROOT` and
signoff installed:

| What | Command |
|---|---|
| typical eye of the whole chain | `make eye` |
| the tests (unit tests, then signoff on every configuration) | `make test` |

`.ci/run` installs what the tests use and runs `make test`. `make plots`
redraws the datasheet plots in `doc/` from the last signoff run.

## Contents

| Path | Contents |
|---|---|
| `ip/` | one block a file: tia, tia_pair, la_stage, cml_buffer, dcoc, bias, and the top level coclite_rx |
| `benches/` | ngspice decks, one a bench, and the generated PRBS7 stimulus |
| `coclite/` | PRBS7 stimulus, bandwidth, loop and eye measurements, production trim, bench runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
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
| outp, outn | output | CML, about 300 mV per side, light drives outp high |

## Datasheet plots

Generated by `make plots` from the signoff run named above (schematic).

![Eye at tt](doc/eye_tt.png)
![Chain response](doc/chain_ac.png)
![Held transimpedance](doc/transimpedance_held.png)
