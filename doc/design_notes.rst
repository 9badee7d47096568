Design notes
============

These notes keep the first operating points of the blocks and every design
failure met so far, with its cause and fix. Figures come from ngspice
with the SG13G2 models. Block figures were taken on the schematic, on block
testbenches with ideal stand-ins for the neighbouring blocks (the
photodiode, the next stage's load, the 25 uA bias branches), which were run
once outside CI and whose commits were not recorded. Chain figures name the
run that made them. From commit c2d200c on, ``signoff sim`` and the signoff
runs of ``signoff/coclite.toml`` simulate the TIA pair from its extracted
layout, so a chain figure taken since then is on the extracted pair unless
it says "schematic"; the figures of the earlier notes were on the
schematic netlists.

Operating points at the cold corners
------------------------------------

The headroom table of the plan was an estimate from the process
specification. The first runs replace it as follows (schematic, block
testbenches, mid code 16 unless stated).

.. list-table::
   :header-rows: 1

   * - Node
     - ss_cold (ss, -40 C, 1.08 V)
     - ff_cold (ff, -40 C, 1.32 V)
     - Needs
   * - iin and TIA output
     - 0.638 V
     - 0.538 V
     - PMOS load VSD above VDSsat by 100 mV
   * - TIA PMOS load, VSD - VDSsat
     - 210 mV
     - 552 mV
     - at least 100 mV
   * - LA1 tail
     - 0.227 V at a 0.75 V input, 0.143 V at 0.65 V
     - 0.155 V at 0.55 V
     - 120 mV
   * - LA2 tail, buffer tail
     - 0.340 V, 0.259 V
     - 0.672 V, 0.558 V
     - 150 mV
   * - LA1 and LA2 outputs
     - 0.885 V, 0.870 V
     - 1.160 V, 1.110 V
     - about vdd - 0.2 V
   * - trim switches at code 31, worst branch
     - PMOS side alone, 1/27.7 of the branch
     - NMOS side, 1/50
     - below 1/20

   * - integrator (sink gate) at 5 / 50 uA, loop closed
     - 0.508 V / 0.776 V
     - 0.388 V / 0.626 V
     - OTA range 0.00 to vdd at both
   * - sink current at 5 / 50 uA
     - 9.0 uA / 54.0 uA
     - 9.2 uA / 54.2 uA
     - at least 65 uA at the top of the range (111 and 172 uA)
   * - pedestal PMOS, VSD - VDSsat at a 0.75 V pin
     - 0.18 V
     - 0.42 V
     - saturation
   * - OTA pair drain-source voltage
     - 0.13 V
     - 0.19 V
     - saturation

The TIA level is lower than the plan's 0.75 V at ss_cold. It falls to
0.48 V at ff_hot_low (ff, 125 C, 1.08 V, fast passives; the model bench's
operating point at 5 and 50 uA in the clean-clone CI run of f48b39b,
extracted pair).

Open-loop gain of the TIA against temperature
---------------------------------------------

The gain must fall when hot so that it cancels the rppd drift (+2.05% from
27 to 125 C, -0.96% at -40 C). The window is 10.4 to 13.6 at 125 C and 15.9
to 23.8 at -40 C. The table comes from the TIA block testbench on the
schematic (.op and .ac), run once outside CI; its commit was not recorded.
The model bench now prints A at every corner (tia_gain_a).

.. list-table::
   :header-rows: 1

   * - Process and supply
     - A at -40 C
     - A at 27 C
     - A at 125 C
     - Zt drift from 27 C, at -40 / 125 C
   * - tt, 1.2 V
     - 17.67
     - 15.78
     - 12.97
     - +0.09% / +0.06%
   * - ss, 1.08 V
     - 16.34
     - 14.80
     - 12.34
     - -0.01% / +0.09%
   * - ss, 1.2 V
     - 18.06
     - 16.27
     - 13.55
     - +0.01% / +0.17%
   * - ff, 1.32 V
     - 17.97
     - 15.84
     - 12.69
     - +0.12% / -0.12%

Every case lies inside the window, and the two drifts cancel to within 0.2%.
ss at 1.2 V and 125 C (13.55) sits near the upper edge.

Checks of the models
--------------------

- The sg13_lv subcircuit fills in the junction areas from w and ng. The
  operating-point output of the TIA shows non-zero as, ad, ps and pd (input
  NMOS as = 8.8 pm2, cjd = 7.4 fF; load PMOS cjd = 25 fF).
- A lone rppd of 27.05 kOhm gives 21.18 nV/rtHz in .noise, which is
  sqrt(4kTR) at 27 C.
- The kit's mismatch is switched on by the mismatch sections of the corner
  libraries (mos_tt_mismatch, res_typ_mismatch) and seeded by
  ``.option seed=N`` in the deck. ``set rndseed`` and ``setseed`` did not
  repeat a draw between runs.
- Two things were read in the kit's libraries while setting the yield's
  sigmas and were not checked by simulation. In resistors_mod_mismatch.lib
  the rppd's nsmm_rsh, nsmm_w and nsmm_l are drawn as gauss(1, 1, ...), so
  every rppd of a mismatch run may carry a shift of one sigma on top of its
  random draw (about +0.05% on an array unit by hand). In
  sg13g2_moslv_stat.lib the line of mc_sg13g2_lv_pmos_muew lacks a comma
  before num_sigmas.
- The PSP operating point reports the drain current noise (``sid``, white,
  and ``sfl``, flicker at 1 Hz, with efo = 1 in the kit's parameters), which
  the model uses. The model takes the TIA's capacitances from ac with its
  ports held, and the operating point's only for the drains of the sink and
  the pedestal.

Chain at the crossings
----------------------

The four locked corners pair slow transistors with slow passives and fast
with fast. The ranges of the specification also allow the crossings, so the
whole chain (trim, ac, noise, eye, offset, tia_loop, dcoc_loop, at every
current of their rows) was run once at each of them, outside CI, on the
schematic, with `signoff sim` on a configuration that adds them as corners.
Only ff, 125 C, 1.08 V with fast passives failed (eye height 261 mV at
5 uA, see the failures below). That crossing is now the corner ff_hot_low of
signoff/coclite.toml, so every row runs there in CI on the extracted pair.
The table gives the worst figure of each row after the fix.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, -40 C, 1.08 V, fast passives
     - ff, 125 C, 1.08 V, fast passives
     - ff, -40 C, 1.32 V, slow passives
     - ss, 125 C, 1.32 V, slow passives
   * - trim code, held Zt (kOhm)
     - 6, 3.985 to 4.017
     - 6, 3.951 to 3.995
     - 26, 3.986 to 4.024
     - 27, 3.989 to 4.019
   * - bandwidth (MHz)
     - 440.1
     - 385.4
     - 382.3
     - 378.2
   * - noise (nA)
     - 97.0
     - 135.5
     - 98.0
     - 141.8
   * - eye height (mV), jitter (UI)
     - 558.1, 0.0081
     - 373.0, 0.0195
     - 796.6, 0.0078
     - 582.1, 0.0096
   * - bit errors
     - 0
     - 0
     - 0
     - 0
   * - offset, 30 samples, 0 to 55 uA (uA)
     - 0.178
     - 0.400
     - 0.106
     - 0.229
   * - integrator headroom (mV)
     - 321.6
     - 200.3
     - 352.8
     - 321.6
   * - TIA margin, replica (deg)
     - 73.40
     - 77.54
     - 73.85
     - 76.06
   * - offset loop margin (deg), acquisition (us), corner (kHz)
     - 71.46, 78.7, 145.3
     - 78.84, 49.8, 80.0
     - 64.26, 68.9, 221.8
     - 79.38, 84.1, 66.1
   * - LA1 tail (mV)
     - 150.2
     - 187.6
     - 157.1
     - 199.2

These runs came before the margin routine read the main TIA loop, so the
table gives the replica's margin, which is the worse one wherever both were
printed (main 80.38 and 77.84 deg at the two hot crossings). The LA1 tail
comes from an operating point of the chain at each point's trim code. The
tightest figures sit at opposite ends: eye height and offset at the fast,
hot, low-supply crossing, where the chain gain to the LA2 output is lowest
(6.0 times the TIA's), and the offset-loop margin at ff, -40 C, 1.32 V with
slow passives, where it is highest (16.7 times).

Limiting at ff_hot_low
----------------------

At ff_hot_low the chain did not limit: at 10 uA pp the output swung about
+-190 mV against +-335 mV for a fully switched buffer, so the worst eye of
the specification's rows (363 mV in the clean-clone CI run of f48b39b) was
linear gain. Raising the limiting stages' branches from 25 to 31.25 uA
lifted the chain's mid-band at ss_hot from 57.7 to 70.9 kOhm at no cost in
bandwidth and the rate 0 eye at ff_hot_low from 357 to 426 mV (signoff sim
of ac and eye on the schematic pair, commits 10ad803 and 7267c03). The
offset loop's margin at the crossing ff, -40 C, 1.32 V, slow passives fell
with the gain, and the loop was re-compensated by its NMOS mirror and a
fifth integrator capacitor rather than by giving the gain back (see the
failure note "Offset loop's margin with more limiting gain"). Going
further ran into LA1's tail (116 mV at ss_cold with 1.4 times the
current), the buffer's tail (70 to 166 mV at ss_cold with LA2 at 1.5 to
2 times) or the bandwidth at ss_hot, where the rate 0 chain has 2.8% over
300 MHz. The target is therefore not reached: with +-20 mV at LA1's input
(10 uA pp on 4 kOhm) the buffer gives 230 mV per side at ff_hot_low against
313 mV when fully switched, and 306 mV against 363 mV at ss_hot (DC
transfer of the three stages on the schematic, commit 455b376).

The drawn TIA pair
------------------

layout/tia_pair.tcl draws the pair from the kit's Magic generators in
179.1 um x 119.5 um (21,401 um2). The script opens with its floorplan, and
the drawing helpers follow, each written once. From the bottom up come the
NMOS input devices (ABBA finger by finger), the PMOS loads (ABBA, with the
bias diode), the switch rows with the two short rate bars in the channel
between them, and the feedback row. All 0.5 um rppd units of both TIAs
form that one row of 67 bars: from the left, the three bars of the replica
low-pass and a dummy, branches 4, 3, 2, 1 and 0 as ABBA quads of main (A)
and replica (B) units (branch 4 as an A B pair), and a dummy at the right
end. Main and replica units therefore share one centroid. The base
resistors sit at the row's left, and the nine 1 pF cap_cmim of the load
bias lie over the feedback row and beside it. The switch rows are
split into a main half and a replica half. The main half holds the test
access and the rate gate first, next to the iin spine, and then the trim
switches of branches 4 to 0, so iin runs over the main half only; trim0 to
trim4 and rate join the two halves on Metal5. The other capacitors (the
replica input's 0.5 pF and the low-pass's two 1 pF) and the Metal4 port spines sit at the far left. The MOS rows have no dummy
fingers.

Extraction (capacitance only, ``signoff extract signoff/tia_pair.toml
tia_pair``) puts 68 fF of wiring on iin, against 96 fF in the first drawing,
and 66 fF on out_m. The rate hardware made three couplings matter that the
first drawing did not have, each of which the redraw had to remove (see
the failure notes): iin to the rate branch node through the rate PMOS's
drain and source metal, out_m to out_r along the load rows, and fb_m to
fb_r along the feedback straps. At ss_hot and rate 0 the chain falls from
343.5 MHz with the schematic pair to 311.9 MHz with the extracted one, and
the main TIA alone at rate 1 from 942 to 804 MHz (signoff sim of ac and of
the pair's bandwidth bench, with and without the layout key, on the pair
of commit 0f92b68 and the limiting stages before their rate hardware). Of
the rate 0 loss, about 5% is on the rate branch node (its wiring and its
5.2 fF to iin, which acts as Miller feedback because the node follows the
output through the units), 6% on the iin wiring, 2.4% on the branch nodes
and 1% on out_m and fb_m, each measured by removing that net's parasitics
from the extracted netlist in a run by hand. These figures
belong to the drawing of commit 0f92b68, with the rate branch of 22 units;
"TIA bandwidth at rate 0" below gives the present one, with the branch as
one bar. With the wider core of commit 9e01ed1 ("Noise at rate 1" below)
the sum of every extracted capacitance on a net is 64.4 fF on iin and
90.0 fF on out_m, against 63.0 and 67.6 fF for the drawing before it by
the same sum, because the load row is 1.5 times longer. The pair's own
run at that commit (``signoff run signoff/tia_pair.toml``, SIGNOFF PASS)
gives tia_bandwidth 388.1 MHz at ss_hot, 491.0 at tt, 466.5 at ss_cold
and 570.0 at ff_cold, and rate_tia_bandwidth 893.3 to 1231 MHz.

The estimated wire loads of ip/coclite_core.spice stay on the pair's port
nets, since the wires from the pair's edge to LA1, the sink and the pad
are not drawn.

signoff/tia_pair.toml judges the pair alone. Its rows tia_bandwidth and
rate_tia_bandwidth take the main TIA's -3 dB bandwidth on its own
(benches/tia_pair_bandwidth.sp: code 16, the 0.5 pF photodiode with 50 Ohm,
LA1's 70 fF input and the wire estimates of coclite_core) at rate 0 and
rate 1, and are the rows that the layout's parasitics move. Their limits
come from the chain: 340 MHz at rate 0 keeps the chain near 300 MHz at
ss_hot (it is 3% above 300 MHz when the TIA gives 352 MHz), and 786 MHz at
rate 1 is what lets the chain reach 625 MHz with both limiting stages at
1.6 GHz and the buffer at 2.5 GHz, as a single-pole root-sum-square
estimate. Its row tia_match compares the
DC transimpedance of the main and the replica TIA at code 31 (every unit
carrying current) with the loops closed. On the extracted netlist the
figure is near zero by construction, because a capacitance-only extraction
leaves the DC netlist equal to the schematic and gradients are not modelled.
The row therefore catches wiring slips (an open or a crossed unit), not the
quality of the matching. Under 30 mismatch samples at tt the same figure
spreads from 0.02 to 1.48% (sigma 0.29%, `signoff sim signoff/tia_pair.toml
match --corner tt --samples 30` on the extracted pair, outside CI), which the
production trim absorbs through the two test pins.

The 1 pF stretch row
--------------------

The stretch row bandwidth_1pf (300 MHz with a 1 pF photodiode) misses at
every corner of CI (236.9 to 295.9 MHz in the clean-clone CI run of commit
042e1d0; the run of commit e929ac3 missed it at four of the five). What sets it is the TIA's own closed loop.
At ff_hot_low on the schematic (runs outside CI whose commands and commit
were not recorded) the input device gives gm = 8.21 mS and
gds = 0.572 mS at 1.166 mA (gm/Id 7.0), the TIA's own input capacitance is
0.353 pF (ac with the loop opened, of which about 245 fF is the input device
with its Miller part, 56 fF the trim switches, 30 fF the wire estimate and
11 fF the sink), so the input node carries about 1.35 pF with the 1 pF
photodiode. The output node has about 0.21 pF and 1.0 kOhm. Worked by hand
from these values, the loop
crosses unity near 180 MHz with the output pole near 915 MHz, so the closed
loop is overdamped (Q about 0.45, f0 about 408 MHz) and the TIA alone gives
264 MHz (same unrecorded runs). LA1, LA2 and the buffer (0.96, 1.13 and
2.36 GHz, the model bench's stage responses at ff_hot_low in the
clean-clone CI run of f48b39b) take about 3% of
that. With Zt held at 4.0 kOhm, a Q of 0.707 would give about 408 MHz, but
it needs about twice the output resistance. Q scales as one over the root
of the input capacitance, so the 0.5 pF loops sit 1.26 times higher in Q,
and the fixed-current bias gives more gm when cold. The phase margin at
0.5 pF and -40 C is therefore what limits any change. Three attempts were
made on the schematic of the pair, with the ac, tia_loop, noise and current
benches run by `signoff sim` on a configuration that drops the pair's layout
key (schematic baseline at 1 pF: 255.6 MHz at ff_hot_low, 247.3 MHz at
ss_hot, 281.2 MHz at tt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - 1 pF bandwidth, worst
     - Cost
   * - Input device 0.3 um long instead of 0.2 um, for more gain
     - 240.7 MHz (ss_hot), 249.4 MHz at ff_hot_low
     - gm fell to 7.06 mS and gds only to 0.454 mS, so A rose 3% while the
       gate capacitance grew
   * - NMOS cascode (40 um / 0.13 um) on the input device, its gate from a
       25 uA mirror of the load bias through a 15.6 kOhm rppd into a diode
       at the input device's current density
     - 295.5 MHz (ff_hot_low), 299.3 MHz at ss_hot
     - replica TIA margin 51.6 deg at ff_cold (main 56.1 deg) on the
       schematic, about 43 deg once the layout's 9 deg are taken; noise
       181 nA at ss_hot; trim code 31 at ss_cold (end of range); both
       stacked devices within 20 mV of saturation at ff_hot_low
   * - The cascode with a 32 um input device and a 10 fF cap_cmim across
       the array
     - 254.8 MHz (ss_hot), 268.6 MHz at ff_hot_low
     - replica margin 58.5 deg at ff_cold; noise 193 nA at ss_hot

The best figure, 295.5 MHz, came with a margin that the drawn pair would
not keep, and keeping about 59 deg on the schematic leaves 255 to 270 MHz.
A constant-gm bias for the TIA (so the cold corners stop gaining Q) or a
regulated-cascode input stage are the next steps, and both change the
architecture. The row stays unmet at its best figure in CI (worst corner in
the results table) and is listed in signoff/pending. The eye, offset and
offset-loop benches were not run for these attempts, and no attempt was
drawn.

Model against the transistors
-----------------------------

The model bench (``coclite/model_bench.py``, equations in ``doc/model.rst``)
ran at the five corners and both currents in the clean-clone CI run of
commit f48b39b (signoff run of ``signoff/coclite.toml``, 1285 s for the
whole of ``.ci/run``). Its blocks run on the same netlists as the chain
benches, with the TIA pair extracted from its layout. The table sets the
model's input noise from 1 to 500 MHz against the transistors' (.noise on
the whole chain), and gives the whole-band sigma at the decision point
referred to the input, the offset the loop cannot see, the eye fraction
left by inter-symbol interference and the sensitivity for a BER of 1e-12.

.. list-table::
   :header-rows: 1

   * - Corner
     - iavg
     - Model (nA)
     - Transistors (nA)
     - Error (%)
     - Output sigma (nA)
     - Offset (uA)
     - Eye fraction
     - Sensitivity (uA pp)
   * - tt
     - 5 uA
     - 117.8
     - 119.9
     - 1.75
     - 105.2
     - 0.129
     - 0.973
     - 1.79
   * - tt
     - 50 uA
     - 121.5
     - 123.8
     - 1.82
     - 108.4
     - 0.125
     - 0.963
     - 1.84
   * - ss_hot
     - 5 uA
     - 153.3
     - 159.2
     - 3.72
     - 119.7
     - 0.180
     - 0.985
     - 2.07
   * - ss_hot
     - 50 uA
     - 157.1
     - 163.0
     - 3.67
     - 123.1
     - 0.178
     - 0.982
     - 2.13
   * - ss_cold
     - 5 uA
     - 106.4
     - 111.3
     - 4.38
     - 89.7
     - 0.090
     - 0.979
     - 1.47
   * - ss_cold
     - 50 uA
     - 109.0
     - 114.0
     - 4.37
     - 92.0
     - 0.087
     - 0.970
     - 1.51
   * - ff_cold
     - 5 uA
     - 100.7
     - 102.5
     - 1.73
     - 93.2
     - 0.101
     - 0.960
     - 1.58
   * - ff_cold
     - 50 uA
     - 104.2
     - 106.2
     - 1.86
     - 96.2
     - 0.094
     - 0.937
     - 1.64
   * - ff_hot_low
     - 5 uA
     - 146.7
     - 149.0
     - 1.52
     - 122.8
     - 0.230
     - 0.979
     - 2.23
   * - ff_hot_low
     - 50 uA
     - 151.6
     - 154.0
     - 1.58
     - 127.0
     - 0.226
     - 0.973
     - 2.30

The model reads 1.5 to 4.4% low at every point. What it leaves out is
written in ``doc/model.rst``: the offset loop's OTA and low-pass, the noise
of the bias mirrors, and flicker noise of the rppd resistors. The whole-band
sigma sits below the in-band input noise because the input-referred density
rises above the chain's bandwidth, where the output no longer sees it.

The sources at 5 uA, each integrated alone from 1 to 500 MHz and referred
to the input (nA rms; they add in quadrature to the model's figure):

.. list-table::
   :header-rows: 1

   * - Source
     - tt, 5 uA
     - ss_hot, 5 uA
     - ss_cold, 5 uA
     - ff_cold, 5 uA
     - ff_hot_low, 5 uA
   * - main array
     - 47.2
     - 57.6
     - 43.9
     - 42.5
     - 55.9
   * - main devices
     - 59.0
     - 81.3
     - 52.2
     - 48.5
     - 76.6
   * - replica array
     - 48.4
     - 57.9
     - 44.2
     - 44.0
     - 58.9
   * - replica devices
     - 59.1
     - 83.3
     - 53.8
     - 46.4
     - 74.8
   * - photodiode
     - 18.5
     - 21.3
     - 16.3
     - 16.3
     - 21.3
   * - sink
     - 27.8
     - 29.5
     - 25.9
     - 26.3
     - 29.8
   * - pedestal
     - 24.4
     - 25.4
     - 22.7
     - 23.4
     - 26.1
   * - limiting
     - 24.8
     - 36.4
     - 19.4
     - 19.6
     - 38.0

The two TIAs carry 81 to 86% of the noise power, half of it in the replica,
whose noise enters the pseudo-differential signal directly. Their devices
lead at the hot corners, where gm/Id falls and the limiting stages' gain
drops (36 to 38 nA from LA1 referred back at ss_hot and ff_hot_low).

The 1.25 Gb/s rate
------------------

The static input rate selects 1.25 Gb/s when high. Every row of the
specification is taken at rate 0 with all the rate hardware in place, and
the rate rows of signoff/coclite.toml are the project's own. At rate 1 the
TIA's feedback falls to about a third and the limiting chain trades gain
for bandwidth, so 40 uA pp of light reaches the output as a limited signal
at 800 ps a bit.

.. list-table::
   :header-rows: 1

   * - Block
     - At rate 1
     - Cost at rate 0
   * - tia (main and replica)
     - a branch of 22 array units in parallel (1.29 kOhm) switched in by a
       transmission gate at the input end (48 um PMOS, 6 um NMOS, the TIA's
       own inverter), so the transimpedance with the rate 0 code is 0.85 to
       1.30 kOhm over the corners and the temperature and supply ends
     - about 30 fF of gate junction on iin and the units' body capacitance
       on out
   * - tia_pair
     - the replica reaches LA1 through 85.2 kOhm (three array units) and
       2 pF, a low-pass at 0.93 MHz, at both rates, and a 10 pF PMOS gate
       capacitor holds the load bias
     - none; the low-pass lowers the rate 0 noise
   * - la_stage (LA1 and LA2)
     - a second rppd load on each side behind a PMOS switch at vdd, which
       brings the load to about 0.42 of rate 0
     - the switch's drain capacitance behind its rppd
   * - cml_buffer
     - a second load behind a PMOS switch at vdd (half load) and twice the
       tail
     - the same
   * - bias
     - switched PMOS branches raise LA2's pin from 31.25 to 62.5 uA and the
       buffer's from 25 to 50 uA; LA1's pin stays at 31.25 uA
     - none
   * - dcoc
     - unchanged; its loop gain falls with the transimpedance, so the
       corner falls
     - none

The production trim always runs at rate 0, at 27 C and 1.2 V, and every
bench applies its code before it sets the row's rate. The benches read the
rate from the point's header, so a row's ``at = { rate = [1] }`` is all
that moves a bench to 1.25 Gb/s: the eye takes the 1.25 Gb/s stimulus
(two PRBS7 periods, 800 ps bits, 40 ps edges, 40 uA pp around 25 and
50 uA, written by ``make stimulus``), the noise bench integrates from
1 MHz to 1.25 GHz, and the model takes the bit rate, the band and the
currents of the rate.

Replica low-pass
   The replica carries no signal, and at rate 0 half of the TIA noise power
   was the replica's. Filtering it at 0.93 MHz takes that out at both
   rates: the rate 0 noise at ss_hot is 118.6 / 123.4 nA at 5 / 50 uA on
   the extracted pair (163 nA before). Its kT/C is about 32 uV on ref,
   about 8 nA at rate 0 and 29 nA at rate 1 referred to the input (worked
   by hand, a few nA in quadrature). The cost is supply rejection above the
   corner, which the datasheet gives at both rates.

Gate capacitor on the load bias
   The low-pass removed a cancellation that the first design relied on
   without saying so. out_m moves the shared load bias through the main
   load's gate-drain capacitance (about 2.5% of its swing at 300 MHz), which
   moves both loads. While LA1 took out_r directly the replica carried the
   same disturbance and the pseudo-differential input cancelled it. With
   ref filtered, it stayed on out_m and the chain lost 11% of its rate 0
   bandwidth at tt on the schematic (403.8 to 359.9 MHz, signoff sim of the
   ac bench before and after commit 372ba85). An ideal 1 nF from the bias
   to vdd restored 402.6 MHz. A PMOS gate capacitor of 448 um x 2 um (about
   10 pF, 2 um long so its channel still follows above 1 GHz) does it in
   silicon; 640 um gave only 0.4% more at ss_hot.

Limiting stages and buffer at rate 1
   LA1 keeps its current (31.25 uA into its pin, 0.45 mA of tail) at both
   rates, so its tail keeps its headroom at the cold corners, and only its
   loads switch. LA2 takes twice its current at rate 1, and the buffer's
   pin takes 100 uA at rate 1 against 25 uA at rate 0. At 1.08 V the
   buffer's tail then leaves saturation, so the buffer carries 1.27 mA at
   ss_hot and 1.42 mA at ss_cold against 1.74 to 1.97 mA at tt, ff_cold and
   ff_hot_low. This is deliberate: the extra current arrives where the gain
   is short (fast and hot corners) and stays out where the bandwidth is
   short (ss_hot). Every operating point below comes from an .op of the
   whole receiver at each point's trim code on the schematic pair, and the
   stage figures from a testbench of LA1, LA2 and the buffer with the real
   bias block, LA1 driven at the TIA's level and 100 fF on the buffer, both
   run outside CI at commit 8c3938e.

   .. list-table::
      :header-rows: 1

      * - Point
        - LA1 tail, rate 0 / 1 (mV)
        - LA1 gain, -3 dB at rate 1
        - LA2 gain, -3 dB at rate 1
        - buffer gain, -3 dB at rate 1
        - after the TIA at rate 1
      * - tt
        - 154.5 / 160.2
        - 1.89, 1.61 GHz
        - 2.85, 1.46 GHz
        - 3.40, 3.18 GHz
        - 18.4, 0.85 GHz
      * - ss_hot
        - 170.1 / 177.9
        - 1.71, 1.46 GHz
        - 2.57, 1.51 GHz
        - 2.62, 2.71 GHz
        - 11.6, 0.81 GHz
      * - ss_cold
        - 136.4 / 141.4
        - 2.31, 1.35 GHz
        - 3.52, 1.25 GHz
        - 3.74, 2.76 GHz
        - 30.4, 0.72 GHz
      * - ff_cold
        - 146.4 / 150.1
        - 1.95, 1.74 GHz
        - 2.97, 1.56 GHz
        - 3.60, 3.52 GHz
        - 20.9, 0.91 GHz
      * - ff_hot_low
        - 172.3 / 178.6
        - 1.46, 1.82 GHz
        - 2.09, 1.81 GHz
        - 2.53, 3.47 GHz
        - 7.7, 1.00 GHz

   LA1's tail keeps at least 136.4 mV at both rates at both cold corners
   (120 mV needed). The tails at tt, ss_hot and ff_hot_low come from the
   same run at commit 455b376; the later changes leave LA1's current and
   input level as they were. LA1 and LA2 sit under the
   plan's 1.6 GHz stage budget at ss_hot and the buffer above its 2.5 GHz:
   the gain was moved into the LA loads because they buy more gain at
   ff_hot_low for each MHz lost at ss_hot, and rate_bandwidth is the row
   that holds (639.4 MHz at ss_hot on the extracted pair).

Eye at rate 1
   The gain after the TIA spreads from 7.7 at ff_hot_low to 30.4 at
   ss_cold, mostly by the rppd corner (the LA load is 506 Ohm at ff_hot_low
   against 650 Ohm at ss_hot at about the same current). Bandwidth is set
   at ss_hot and gain at ff_hot_low, so every fixed load trades against
   both, and rate_eye_height misses at ff_hot_low only. The attempts, each
   run by signoff sim at rate 1 on the extracted pair (eye and ac at 25 uA):

   .. list-table::
      :header-rows: 1

      * - Change
        - Eye, ff_hot_low / ss_hot / tt (mV)
        - Chain at ss_hot (MHz)
        - Kept
      * - first rate hardware (commit 4832b03)
        - 117.9 / 246.1 / 288.4
        - 676.3
        - replaced
      * - buffer rate load 0.72 of rate 0 in place of half, buffer pin
          75 uA at rate 1
        - 193.5 / 381.5 / 490.6
        - 656.4
        - replaced
      * - the same with the buffer pin at 100 uA and the LA rate load
          1 um x 2.5 um
        - 234.4 / - / -
        - 646.1
        - kept (55b15f4)
      * - LA rate load 1 um x 3 um
        - 255.6 / 452.0 / 677.2
        - 639.4
        - kept (8c3938e)
      * - LA rate load 1 um x 3.5 um
        - - / - / -
        - 633.4
        - dropped, 1.3% left on rate_bandwidth

   On the stage testbench, LA2 at 2.5 times its current took the buffer's
   tail to 136 mV at ss_cold for no gain, a buffer tail twice as wide kept
   it saturated but cost LA2 0.7% of its rate 0 bandwidth at ss_hot (where
   the chain has 2.8% over 300 MHz), and 125 uA into the buffer gave 2.7%
   more gain at ff_hot_low. A bias whose current tracks the rppd corner
   (constant gm) would narrow the spread, and the pair change that meets
   rate_noise (below) also raises the rate 1 eye at ss_hot from 252.3 to
   304.8 mV on the schematic with the earlier stages. Neither is built.

Offset at rate 1
   The buffer's and the OTA's offsets sit after the loop's sense point and
   divide by the gain from iin to the LA2 output, about 4.7 kOhm at tt at
   rate 1 against about 36 kOhm at rate 0. rate_offset is met: 0.937 uA,
   the worst of 30 samples at tt (sample 18 at 50 uA; 60 values from
   0.015 to 0.937 uA, 0.921 uA the worst at 25 uA), from signoff sim of the
   offset bench at rate 1 with 30 samples at tt on the extracted pair, on
   the tree of commit 887c8fc; the clean-clone CI run of commit 042e1d0,
   with both solves started from the nodesets, gives the same 0.937 uA. The recorded attempts were 1.928 uA with the
   first rate hardware, 1.496 uA with the 3 um LA rate load, 1.378 uA with
   the 3.5 um load, which was dropped for rate_bandwidth, and 1.042 uA
   with the re-centred stages (commit 83c00f8). The last step came with the
   benches' source stepping and 1 GOhm node shunt (commit f91c1cc), not
   with a change of the circuit: the same samples settle a little
   differently, and the margin to 1 uA is 6%, so a change of the chain can
   take it back over. Halving it needs twice the gain to LA2 or four times
   the area of the buffer pair and of the OTA pair; the buffer pair loads
   LA2 at rate 0 (a 72 um pair cost LA2 28% of its bandwidth), and the
   OTA's mirror poles set the offset loop's margin at ff_cold_slow, so
   neither was tried.

   No row holds rate 1 at 55 uA, but a run there (the same signoff sim
   with iavg 55u, 21 samples) printed 2879 uA at sample 20: the ac had
   solved an operating point of its own, with LA1 at 2 mA a device and
   LA2 off, while the op before it had found the true one. The offset
   bench now starts both from the operating-point bench's node voltages
   and fails unless the stage currents of the two solves agree to 1%.
   Rerun so, sample 20 gives 0.249 uA and the worst of the 21 samples at
   55 uA is 0.954 uA (sample 18), with every ratio within 1e-5 of one.

Offset loop at rate 1
   The loop is the same at both rates. Its gain falls with the
   transimpedance, so at rate 1 its margin is 88 to 90 deg, its corner 7 to
   27 kHz and its acquisition at most 126.5 us at the rows' 25 and 50 uA
   (signoff sim of dcoc_loop at rate 1, extracted pair, 2003d3d); with the
   tracking bias, the clean-clone CI run of commit 042e1d0 gives a margin
   of at least 88.6 deg, a corner of at most 22.2 kHz and an acquisition of
   at most 142.7 us (ss_cold, 50 uA). Below
   25 uA the sink's transconductance falls with its current and the
   acquisition grows: 225.5 us at ss_hot and 5 uA (commit 9154bee), and
   207.2 us against 128.3 us at 25 uA with the tracking bias (signoff sim
   of dcoc_loop at rate 1 at ss_hot, on the tree of commit 042e1d0), a
   point that no row holds and that the datasheet states.

Rate toggle with data
   ``make rate-toggle`` runs the receiver at 25 uA with 500 Mb/s PRBS7 of
   40 uA pp running throughout, toggles rate from 0 to 1 at 1 us and back
   at 22 us, and counts the bit errors at the eye centre over 1 us starting
   20 us after each toggle (coclite/toggle.py, benches/rate_toggle.sp),
   at tt and ss_hot. It was started once at commit 5c0af17 with a 40 ps
   step cap and stopped after about 108 minutes of CPU at each corner, when
   the session's time ran short, so it has no result yet, and the bench
   failed on the stopped ngspice as it must. On the redrawn extracted pair
   an eye costs about 140 s of CPU per 516 ns at that cap, so the 43 us
   run needs about 190 minutes a corner, not the hour the plan expected.
   The deck now uses the 80 ps cap that the eye comparison below supports,
   about two hours a corner. In CI, rate_switch holds the same two toggles
   with a DC input: 0.08 uA at ss_hot and 0.43 uA at ff_hot_low against
   5 uA (signoff sim at rate 1, extracted pair, 2003d3d).

Crossings at both rates
   ``make crossings`` ran every bench at the three crossings that the
   locked corners leave out, at both rates and without mismatch samples,
   on the extracted pair (commit 3c3e9d1, outside CI, beside the second CI
   run). Its worst figures per crossing, with the row limits of the
   corners:

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss, -40 C, 1.08 V, fast passives
        - ff, -40 C, 1.32 V, slow passives
        - ss, 125 C, 1.32 V, slow passives
      * - held Zt, rate 0 / rate 1 (kOhm)
        - 3.985 to 4.017 / 0.928 to 1.189
        - 3.988 to 4.024 / 0.987 to 1.127
        - 3.989 to 4.019 / 1.059 to 1.298
      * - bandwidth, rate 0 / rate 1 (MHz)
        - 366.5 / 796.9
        - 352.4 / 756.0
        - 322.9 / 665.7
      * - noise, rate 0 / rate 1 (nA)
        - 85.5 / 323.8
        - 83.2 / 326.8
        - 120.7 / 538.1 (rate 1 missed)
      * - eye, rate 0 / rate 1 (mV), bit errors
        - 558.4 at 5 and 50 uA; failed at 55 uA / 807.8 at 25 uA; failed at
          50 uA
        - 789.0 / 1040.7, none
        - 653.1 / 501.0, none
      * - TIA margin, rate 0 / rate 1 (deg)
        - 65.0 / 57.2
        - 63.0 / 59.3
        - 65.1 / 63.0
      * - offset loop margin (deg), corner (kHz), acquisition (us), rate 0
        - 75.3, 148.1, 98.3
        - 68.4, 224.8, 85.9
        - 82.2, 66.0, 103.7
      * - the same at rate 1
        - 88.1, 23.2, 107.1
        - 87.9, 27.8, 82.9
        - 89.3, 8.0, 138.9
      * - offset without mismatch (uA), integrator headroom (mV)
        - 0.012, 321.6
        - 0.005, 352.8
        - 0.034, 321.6
      * - supply current, rate 0 / rate 1 (mA)
        - 3.82 / 5.52
        - 4.12 / 6.20
        - 4.07 / not finished
      * - model, rate 0: agreement (%), sensitivity (uA pp)
        - 2.54, 1.27
        - 2.02, 1.15
        - 1.69, 1.60

   The eye at ss, -40 C, 1.08 V with fast passives failed at 55 uA (rate 0)
   and 50 uA (rate 1): the output sat at one rail (295.7 mV flat at 55 uA)
   and the bench stopped on a waveform that never crosses zero. The offset
   bench at the same points settles (0.012 uA, 321.6 mV of headroom), so
   the circuit holds there. The eye deck's own operating point did not
   converge: a singular matrix on capacitor-only nets of the extracted
   pair, then failed gmin and source stepping, after which ngspice went on
   from a transient op with the offset loop unsettled. It is not mended
   yet. The eye decks need a DC path on those nets or a converging
   operating point, and the benches should fail on a transient op rather
   than measure it. Both points were in signoff/pending then; "Operating
   points of the benches" below gives the mend. The model and current runs
   at rate 1 had not finished when their figures were read.

   ``make crossings`` from a fresh clone of commit ebbe9d1 with an empty
   HOME (213 s on 8 cores, the re-centred stages, the tracking bias and
   the benches' node shunt) ran every bench at the three crossings at both
   rates. Every eye point reached its operating point. 38 of its 41 rows
   were met or only measured; the misses were output_swing at ss_cold_fast
   (214.0 mV per side at 50 uA against 250 mV), rate_noise at ss_hot_high
   (491.9 and 493.1 nA at 25 and 50 uA against 450 nA) and the stretch row
   bandwidth_1pf (254.7 to 289.3 MHz). The worst of the others: eye
   424.6 mV at ss_cold_fast (rate 0) and 476.7 mV (rate 1), bandwidth
   342.3 and 673.0 MHz at ss_hot_high, noise 122.3 nA, tail headroom
   74.8 mV over saturation, LA1's tail 180.5 mV, rate 1 swing 244.0 to
   379.0 mV, held transimpedance 3.985 to 4.024 kOhm, supply current at
   most 4.19 and 5.58 mA.

   ``make crossings`` from a fresh clone of commit a421c6c (the wider TIA
   core and the 2.05 kOhm rate bar) with an empty HOME took 248 s on
   8 cores. rate_noise is now met at ss_hot_high (386.0 nA at worst), and
   output_swing at ss_cold_fast stays missed (216.1 mV). A new miss came
   with the higher rate 1 gain: rate_output_swing went over the top of its
   window at ff_cold_slow (482.6 mV per side at 25 uA against 450 mV; see
   the failure notes), which the buffer's lower rate 1 load mends. The
   worst of the other rows: eye 429.2 mV at ss_cold_fast (rate 0) and
   543.6 mV (rate 1), bandwidth 357.1 MHz at ff_cold_slow and 690.0 MHz at
   ss_hot_high, noise 110.0 nA, rate_transimpedance up to 1.524 kOhm, tail
   headroom 114.5 mV over saturation, LA1's tail 225.1 mV, supply current
   at most 5.36 and 6.75 mA, rate_sensitivity at most 5.23 uA pp, and the
   stretch row bandwidth_1pf 272.9 to 282.8 MHz.

   ``make crossings`` from a fresh clone of commit 95dd45c, with the
   buffer's lower rate 1 load, took 234 s. Its only misses are output_swing
   at ss_cold_fast (216.1 mV) and the stretch row bandwidth_1pf (272.9 to
   282.8 MHz). rate_output_swing spans 234.4 to 420.5 mV, and the rate 1
   rows give 455.9 mV of eye at worst (ss_cold_fast), 701.6 MHz and
   386.0 nA at ss_hot_high, rate_transimpedance 1.279 to 1.524 kOhm and
   rate_sensitivity 5.28 uA pp at most; the rate 0 rows are as in the run
   of commit a421c6c above.

Cost of CI
   The rate rows add 163 bench points to the 506 of the rate 0 rows. Three
   changes make the runs cheaper without moving a figure. The production
   trim runs its successive approximation inside one ngspice run (alter of
   the trim sources keeps the mismatch sample), measuring only the five or
   six codes it visits, and trim.search then checks the run's code over
   the printed table; before, each code was an ngspice run of its own,
   and ngspice start-up and model loading take about 1.2 s of each. A table
   of all 32 codes in one run was tried first and was no cheaper, because
   every op after an alter of the trim sources ends in gmin stepping (64
   ops took 3.4 s against 3.0 s for six separate runs). The eyes run with an
   80 ps step cap at rate 0 (20 ps before) and 32 ps at rate 1, and the
   offset loop's acquisition transients at 100 ns steps (50 ns before, and
   200 ns after the comparison below).
   Each change was compared on the same schematic netlists (signoff sim
   of each bench on copies of commits 6dd3454, before, and 9b90590 or
   369413a, after):

   .. list-table::
      :header-rows: 1

      * - Point
        - Before
        - After
      * - trim, tt and ss_hot, 9 points and the mid code
        - codes 16 and 27, 3.9924 to 4.0198 and 3.9890 to 4.0187 kOhm
        - identical
      * - offset, tt, 0 to 55 uA
        - 0.0023292 to 0.010752 uA, headroom 348.65 to 530.98 mV
        - identical
      * - eye, tt, 5 uA
        - 637.49 mV, 0.0083 UI, 0 errors
        - 637.46 mV, 0.0084 UI, 0 errors
      * - eye, ff_hot_low, 50 uA
        - 365.86 mV, 0.0277 UI
        - 365.81 mV, 0.0278 UI
      * - eye, ss_hot, 5 uA
        - 518.89 mV, 0.0196 UI, 56.8 s of CPU
        - 518.89 mV, 0.0197 UI, 29.2 s of CPU
      * - eye at 1.25 Gb/s, tt, 25 uA (8 to 16 ps)
        - 687.16 mV, 0.0403 UI
        - 687.23 mV, 0.0403 UI
      * - dcoc_loop, tt, 5 uA
        - 79.31 deg, 81.352 kHz, 32.711 and 62.383 us
        - 79.31 deg, 81.352 kHz, 32.721 and 62.365 us

   The eye at 1.25 Gb/s in that table ran on the circuit before the rate
   hardware, so only its agreement between the two steps means anything.
   The first clean-clone CI run with the rate rows (commit ffabb76) took
   2512 s in all and 228 minutes of CPU user time, 2091 s of it for the
   coclite configuration's rows, with two toggle runs beside it; its eyes cost about 215 s a point on the redrawn extracted
   pair, half of all the bench time. The step caps were then doubled once
   more, compared at ff_hot_low on the extracted pair (signoff sim of the
   eye bench, one core each, commit ffabb76 and copies with the new caps):

   .. list-table::
      :header-rows: 1

      * - Point
        - Before
        - After
      * - rate 0, 5 uA, 40 to 80 ps
        - 434.47 mV, 0.0304 UI, 0 errors, 138.5 s of CPU
        - 434.21 mV, 0.0307 UI, 0 errors, 86.6 s of CPU
      * - rate 1, 25 uA, 16 to 32 ps
        - 255.58 mV, 0.0624 UI, 0 errors, 135.8 s of CPU
        - 255.24 mV, 0.0631 UI, 0 errors, 82.5 s of CPU

   A relative tolerance of 1e-3 in place of 1e-4 saved little (142.2 and
   123.9 s) and was not taken.

   The second clean-clone run (commit e929ac3, with ``make crossings`` on
   three cores beside it) took 2347 s and 188 minutes of CPU user time, and
   ended as the first: every row of the specification met, the three rate
   rows of signoff/pending missed, every planted fault caught. That is
   still over the 160 CPU minutes aimed at, and over 30 minutes of wall
   time on a loaded machine. A 2-core machine would need about 100 minutes
   of the 120 that CI allows. The eyes (35 points) and the offset bench
   (320 points, mostly mismatch samples) remain the largest parts. The offset loop's acquisition transients
   went from 100 to 200 ns steps on the same comparison (ss_cold, rate 0,
   dcoc_loop on the extracted pair): margin and corner were identical
   (79.58 and 74.88 deg, 100.89 and 140.14 kHz at 5 and 50 uA), the
   acquisition moved from 85.329 to 85.465 us and from 127.11 to
   127.15 us, and the bench's CPU fell from 214.3 to 159.2 s.
   Per point, the trim fell from 5.5 to 1.8 s of CPU, the offset bench from
   4.7 to 2.5 s and the eye from about 55 to 29 s. The CPU time of the
   whole of CI is the ``times`` line that .ci/run prints.

   With the re-centred stages and the tracking bias, the clean-clone run of
   commit a47415f took 1261 s and 132 CPU-minutes, and that of commit
   be06164 897 s and 101 CPU-minutes; the causes of the fall were not
   taken apart bench by bench. The last run, of commit
   042e1d0 with the offset bench's extra operating-point run and the row
   model_trim_agreement, took 916 s and 103 minutes of CPU user time on
   8 cores with nothing beside it (coclite spec 719 s, its planted faults
   163 s). On a 2-core machine that is at least 52 minutes, the CPU time
   over two cores, of the 120 that CI allows. The run of commit a421c6c,
   with the wider TIA core, took 1037 s and 118 minutes of CPU user time
   (coclite spec 838 s, its planted faults 162 s), or about 59 minutes on
   two cores. The run of commit 95dd45c, with the buffer's lower rate 1
   load, took 1099 s and 124 minutes (coclite spec 868 s, its planted
   faults 190 s), or about 62 minutes on two cores. The run of commit
   890c712, whose tree differs from it only in documents, took 914 s and
   103 minutes, and ``make results`` on it wrote the same tables.

Noise at rate 1
   rate_noise is missed at the hot corners on the extracted pair (547.3 nA
   at ss_hot and 583.3 nA at ff_hot_low at 25 uA, signoff sim of the noise
   bench at rate 1 at commit 4832b03). Over 1 MHz to 1.25 GHz the
   amplifier term dominates. Its density is S_v (2 pi f C_T)^2 with
   S_v = 4kT Gamma (gm_n + gm_p) / gm_n^2, and it integrates to
   sqrt(S_v) 2 pi C_T sqrt(B^3 / 3). At ss_hot the input device gives
   gm_n = 8.0 mS and the load gm_p = 6.0 mS at 1.16 mA, and C_T is about
   0.7 pF. The load cannot be made quieter, because at ss_cold only
   0.44 V is left across it, and the rate gate, with about 0.5 V of drive,
   adds 100 to 135 nA of its own and rules out a lower input level. Split
   by device at ss_hot on the schematic (499 nA in all), the pair gives
   417 nA: the input device and load 347, the feedback units, base resistor
   and trim switches 170, the rate gate and its inverter 135, the load
   bias (mostly the gate current of its PMOS capacitor at 125 C) 57, the
   trim inverters 46. The rest of the chain gives 275 nA, LA1's input pair
   the most of it.

   Nine changes of the pair were tried on copies of its schematic
   (signoff sim of noise, ac, tia_loop, trim and eye on a scratch
   configuration that points tia_pair at each copy, rate 1 at 25 uA,
   from commit 4832b03). Extraction adds about 9% to the schematic's
   figure today.

   .. list-table::
      :header-rows: 1

      * - Change
        - Rate 1 noise, ss_hot / ff_hot_low (nA)
        - Rate 1 Zt (kOhm)
        - Rate 0 chain, ss_hot (MHz)
      * - none (the schematic of the drawn pair)
        - 499.2 / 535.6
        - 0.849 to 1.233
        - 339.2
      * - 18 rate units
        - 478.9 / 503.5
        - 0.986 to 1.360
        - 338.9
      * - input device 80 um
        - 424.1 / 487.8
        - up to 2.165 (row missed)
        - 328.1
      * - the same, 18 units and a 120 um load
        - 407.7 / 458.1
        - up to 2.255 (row missed)
        - 324.3
      * - main core doubled (80/320 um), replica unchanged
        - 407.4 / 442.2
        - 0.902 to 1.274
        - 319.0
      * - the same with 18 units
        - 393.1 / 418.8
        - 1.038 to 1.400
        - 317.5
      * - main core 1.5 times, 18 units
        - 417.3 / 441.9
        - 1.023 to 1.388
        - 341.1
      * - main core doubled with a 64 um x 0.16 um input device
        - 382.6 / 405.7 (chain saturated, see the failure notes)
        - 1.032 to 1.297
        - 337.5
      * - the same, replica input device 32 um x 0.16 um
        - 388.7 / 409.9
        - 1.031 to 1.297
        - 333.8
      * - the same with 16 rate units
        - 380.0 / 397.3
        - 1.119 to 1.385
        - 332.9

   The last change meets the row on the schematic at every corner (tt
   299.4, ss_cold 255.0, ff_cold 259.4 nA) and raises the rate 1 eye at
   ss_hot from 252.3 to 304.8 mV and the chain from 676 to 754 MHz, with
   65.9 deg of TIA margin at rate 1 and 66.9 deg at rate 0. It costs 1.9%
   of the rate 0 bandwidth at ss_hot (up to 7.5% at tt), so the extracted
   pair would fall near 306 MHz at ss_hot, and 1.3 mA more at tt. It was
   not built. Its main and replica devices differ in size, so it needs a
   main TIA cell of its own and a redraw of the pair with the main at twice
   the replica's finger count, and its offset under mismatch, the offset
   loop and the model were not run. It is the next step for the row.

   Since then the re-centred stages and the tracking bias have brought the
   rate 0 chain to 326.1 MHz at ss_hot, against the 326 MHz that R28
   budgets, and the row stands at 504.5 nA at ss_hot and 509.6 nA at
   ff_hot_low (clean-clone CI run of commit 042e1d0). The change above was
   not rerun on the re-centred chain; if its 1.9% cost held there, it
   would take the rate 0 chain under that budget, so it now needs
   bandwidth won elsewhere first. The row stays in signoff/pending.

   The specification asks for an identical replica, so a main TIA of its
   own was not an option, and the next sweep widened the core of both
   TIAs on today's chain. At ss_hot and rate 1 the split of the noise by
   device (the per-device spectra of .noise at 50 uA, each divided by the
   chain's gain and integrated, on the schematic at commit bdb9769) put
   241 nA in the main TIA's load, 211 nA in its input device and 135 nA in
   the rate bar, of 462 nA in all, with LA1's pair next (113 and 109 nA).
   The replica, behind its low-pass, no longer shows. Every change below
   applies to both TIAs at the old current density, so the load bias
   diode (25 uA) feeds a larger load and the current grows with the width
   (signoff sim --schematic of noise at rate 1 and of ac at 50 uA, and of
   the pair's bandwidth bench, from commit bdb9769).

   .. list-table::
      :header-rows: 1

      * - Input device, load, rate bar
        - Rate 1 noise, ss_hot / ff_hot_low (nA)
        - Rate 0 chain, ss_hot (MHz)
        - TIA alone, ss_hot, rate 0 / rate 1 (MHz)
      * - 40/0.2, 160, 2 x 9.7 (as built)
        - 460.7 / 471.0
        - 357.0
        - 447.6 / 980.2
      * - 80/0.2, 320, 2 x 9.7
        - 379.2 / 394.0
        - 325.0
        - 383.7 / 1095.5
      * - 64/0.2, 320, 2 x 9.7
        - 392.0 / 401.0
        - 338.4
        - 403.0 / 1107.6
      * - 64/0.16, 320, 2 x 9.7
        - 375.8 / 387.6
        - 343.4
        - 416.7 / 1167.4
      * - 48/0.16, 320, 2 x 9.7
        - 399.2 / 399.9
        - 343.1
        - 421.6 / 1135.2
      * - 48/0.13, 320, 2 x 9.7
        - 385.9 / 386.5
        - 342.8
        - 427.3 / 1176.3
      * - 40/0.16, 240, 2 x 9.7
        - 424.1 / 423.5
        - 346.5
        - 446.4 / 1095.4
      * - 48/0.16, 240, 2 x 9.7
        - 403.8 / 410.4
        - 363.4
        - 447.8 / 1121.7
      * - 56/0.16, 280, 2 x 9.7
        - 387.4 / 395.3
        - 353.8
        - 433.3 / 1150.8
      * - 48/0.16, 240, 2 x 11
        - 392.4 / 394.7
        - 363.1
        - 447.4 / 1078.4
      * - 48/0.16, 240, 2 x 12.5
        - 382.3 / 380.8
        - 362.9
        - 447.0 / 1035.1

   Widths and lengths are in um, the load is 0.5 um long, and the bar is
   given as width x length. Twice the core lowers the noise most but
   costs 4 to 9% of the rate 0 chain at ss_hot. Doubling gm and the load
   halves the output resistance, so the loop's gain-bandwidth stays where
   the input capacitance puts it while the second pole moves out: with
   64/0.16 the main loop's margin at ss_hot and rate 0 rose from 74.1 to
   78.6 deg at the same crossover (290 against 295 MHz, signoff sim
   --schematic of tia_loop at ss_hot, 50 uA, on commit bdb9769 and on
   that commit with the sizes changed), and the more damped loop closes
   lower. At 1.5
   times the TIA alone keeps its rate 0 bandwidth, and the chain gains
   1.8%. The TIA's output level rises with the 0.16 um device's threshold
   (0.63 V against 0.59 V at ss_hot; the device's threshold 0.40 against
   0.36 V, operating points of the ac bench on the schematic at commits
   7aedd5b and bdb9769), which raises LA1's input common mode and its tail
   (tail_voltage_la1 at ss_cold from 186.1 to 230.5 mV, and tail_headroom
   from 49.9 mV at ff_hot_low to 64.1 mV at its new worst, ss_hot at
   rate 1, in the schematic runs of the last line below); that the chain's
   gain
   in bandwidth comes from LA1 through this was not taken apart further.
   The faster rate 1 TIA leaves room for a longer bar, which raises the
   rate 1 transimpedance and lowers the noise of the feedback and of LA1
   referred to the input.

   The last line is built (commit 9e01ed1): input devices 48 um x 0.16 um,
   loads 240 um x 0.5 um (1.7 mA a TIA at ss_hot against 1.13 mA), and the
   bar 1.6 um x 10 um, which has the squares of 2 um x 12.5 um and fits the
   switch channel (see the failure notes). The load keeps 0.16 V over its
   saturation voltage at ss_cold (0.39 V across it against 0.23 V) and
   0.13 V at ss_hot (currents and voltages from the same operating points
   as above). On the schematic every row at every corner was run
   with the mismatch rows left out (signoff sim --schematic --samples 0 of
   trim, ac, noise, tia_loop, current, dcoc_loop, tail_headroom, rate_switch
   and eye), against the same run of commit bdb9769: bandwidth 357.0 to
   362.7 MHz, noise 116.7 to 106.8 nA, the worst eye 474.5 to 481.8 mV,
   rate_noise 471.0 to 382.3 nA, rate_bandwidth 677.1 to 712.5 MHz,
   rate_eye_height 316.4 to 383.3 mV, rate_output_swing 158.8 to 192.4 mV,
   rate_transimpedance up to 1.352 kOhm (at most 1.6), rate_tia_phase_margin
   61.2 to 59.6 deg, and the supply current 3.92 to 5.07 mA at rate 0 and
   5.15 to 6.30 mA at rate 1. output_swing at ff_hot_low moved from 238.7
   to 242.4 mV and stays under its 250 mV floor. With the redrawn pair
   extracted, at the same commit, rate_noise is 414.9 nA at ss_hot and
   409.1 nA at ff_hot_low (316.4 nA at tt), and the chain at ss_hot gives
   337.9 MHz at rate 0, back over the 326 MHz of R28, and 680.6 MHz at
   rate 1 (signoff sim of noise and ac).

   The clean-clone CI run of that tree (commit 43f0404) then missed
   rate_offset (see the failure notes), and the bar went to 1.3 um x
   10.1 um (2.05 kOhm, commit a421c6c) for more gain to LA2 at rate 1. On
   the schematic the same squares (1.6 um x 12.5 um) gave rate_transimpedance
   1.224 to 1.527 kOhm (at most 1.6), rate_tia_phase_margin 60.2 deg at
   worst, and 687.0 MHz for the chain at ss_hot and rate 1 (signoff sim
   --schematic of trim, tia_loop and ac). The drawn pair with that bar
   gives rate_tia_bandwidth 834.4 MHz at ss_hot (``signoff run
   signoff/tia_pair.toml``, SIGNOFF PASS). In the clean-clone CI run of
   commit a421c6c rate_noise is 402.7 nA at worst (ss_hot, 50 uA),
   rate_offset 0.906 uA, rate_bandwidth 651.6 MHz and the rate 0 chain
   337.7 MHz at ss_hot (335.9 MHz at ff_hot_low, now the lowest), with
   5.07 mA at rate 0 and 6.30 mA at rate 1. The clean-clone CI run of
   commit 95dd45c, with the buffer's lower rate 1 load (see the failure
   notes), gives rate_noise 402.8 nA, rate_offset 0.914 uA, rate_bandwidth
   662.7 MHz and rate_eye_height 386.2 mV at worst, and the README has
   every row of it.

Gain and swing that hold over the corners
-----------------------------------------

Every stage after the TIA had a fixed bias current into rppd loads, so its
gain gm R moved with the sheet and with gm/Id, which falls when hot. Over
three stages the chain's mid-band transimpedance spread 3.7 times at rate 0
and 5.6 times at rate 1. The stages are now biased from a current that
follows the rppd sheet and the temperature, and they are re-centred on the
gain that this holds.

Tracking bias
   The bench current stays the only reference. In ip/bias.spice a Widlar
   source is fed from it: XMWA takes 25 uA as a diode, XMWB is K = 8 times
   wider and carries XRW (2 um x 74 um of rppd, the loads' width) in its
   source. With no loop the cell settles where I R = n UT ln(K Iref / I).
   At tt, with n about 1.44, that is 11.2 uA and 107 mV across XRW, and
   ln(K Iref / I) = 2.9, so the current follows UT/R to about the power
   2.9 / 3.9 = 0.74. PMOS mirrors of that current (ptrack) feed LA1, LA2
   and the buffer, and the rate 1 branches of LA2 and the buffer. The TIA
   load and the offset loop keep the bench current. The tail currents
   that result span 174 to 378 uA for LA1, 293 to 581 uA for LA2 and 417
   to 868 uA for the buffer at rate 0 over the five corners (tail_headroom
   bench, commit 14efbe4). The cell has no zero-current state of its own,
   so it starts with the bench current. ``make startup`` ramps the supply,
   the bench current and the light of the whole receiver from zero in
   1 us at ss_cold (1.08 V, -40 C) and shows the offset loop settling
   87.4, 106.8 and 133.9 us later at 5, 25 and 55 uA, with LA2's residual
   0.35 to 0.82 mV and 3.35 mA drawn at the end (signoff sim of the
   startup bench, commit 83c00f8). ``make startup`` from a fresh clone of
   commit ebbe9d1, with the benches' node shunt, gives 87.6, 107.3 and
   134.9 us, LA2's residual 0.86 to 1.86 mV and 3.35 mA, and from a fresh
   clone of commit 95dd45c, with the wider TIA core, 87.3, 106.9 and
   134.2 us, 0.85 to 1.85 mV and 4.45 mA.

Limiting stages
   The loads are 2 um x 8.5 um (about 1.13 kOhm), chosen for the rate 0
   bandwidth at ss_hot, and the pairs are 48 um x 0.2 um. The rate 1
   loads (1 um x 5.2 um behind the PMOS switch) bring each load to about
   0.55 of rate 0. The tail is 512 um x 1 um, sixteen times its diode, so it
   saturates at about 0.16 V when hot. Each pair sits in an isolated p-well
   (isolbox). In LA1 the well is tied to the tail, which takes about 30 mV
   of body effect off the threshold: LA1's input sits at the TIA level,
   0.48 V at ff_hot_low, and its tail needs every millivolt there. In LA2
   the well goes to vss, because the higher threshold keeps LA2's own
   drains saturated under LA1's high output level.

Buffer
   The loads are 4 um x 9 um (about 600 Ohm) and the rate 1 branch (2 um x
   25 um) brings them to about 0.85 of rate 0, with 2.2 times the tail
   current, so the rate 1 output is mostly linear. The pair sits in an
   isolated well tied to its tail, and the tail device is 1280 um x 1 um,
   wide enough to keep 64 mV over saturation at rate 1 and ss_hot. The
   buffer tracks too. A fixed current left its gain short at ff_hot_low,
   and its swing followed the sheet to the top of its window at the cold,
   slow-passive crossing.

The ac bench prints the gain of each stage at 50 MHz from the differential
voltages (the TIA from iin to out_m against ref, LA1, LA2 and the buffer).
The table gives them at 25 uA at every corner and crossing, before (commit
fb41525, the circuit of the last clean-clone CI run) and after (commit
83c00f8), both on the extracted pair (signoff sim of the ac bench with
``crossings/coclite.toml``).

.. list-table:: Rate 0
   :header-rows: 1

   * - Point
     - Chain Zt, before / after (kOhm)
     - LA1, before / after
     - LA2, before / after
     - Buffer, before / after
     - Bandwidth, before / after (MHz)
   * - tt
     - 107.3 / 69.2
     - 3.58 / 2.54
     - 3.52 / 2.94
     - 2.18 / 2.39
     - 357.3 / 380.8
   * - ss_hot
     - 72.2 / 54.9
     - 3.07 / 2.41
     - 3.04 / 2.68
     - 1.95 / 2.17
     - 308.3 / 326.1
   * - ss_cold
     - 182.2 / 66.7
     - 4.25 / 2.49
     - 4.19 / 2.99
     - 2.59 / 2.28
     - 343.8 / 370.3
   * - ff_cold
     - 138.2 / 81.6
     - 3.93 / 2.61
     - 3.87 / 3.16
     - 2.33 / 2.55
     - 376.1 / 392.5
   * - ff_hot_low
     - 49.0 / 50.9
     - 2.75 / 2.37
     - 2.69 / 2.58
     - 1.71 / 2.17
     - 321.3 / 332.1
   * - ss_cold_fast
     - 112.5 / 51.2
     - 3.65 / 2.28
     - 3.62 / 2.76
     - 2.19 / 2.09
     - 366.6 / 391.5
   * - ff_cold_slow
     - 222.2 / 104.7
     - 4.60 / 2.84
     - 4.45 / 3.38
     - 2.76 / 2.76
     - 352.6 / 371.0
   * - ss_hot_high
     - 80.9 / 69.9
     - 3.21 / 2.60
     - 3.13 / 2.83
     - 2.02 / 2.39
     - 323.0 / 342.4

.. list-table:: Rate 1
   :header-rows: 1

   * - Point
     - Chain Zt, before / after (kOhm)
     - LA1, before / after
     - LA2, before / after
     - Buffer, before / after
     - Bandwidth, before / after (MHz)
   * - tt
     - 18.4 / 15.0
     - 1.88 / 1.62
     - 2.81 / 2.84
     - 3.40 / 3.20
     - 766.8 / 773.1
   * - ss_hot
     - 12.5 / 13.0
     - 1.72 / 1.60
     - 2.54 / 2.61
     - 2.62 / 2.88
     - 639.4 / 644.9
   * - ss_cold
     - 36.5 / 17.5
     - 2.32 / 1.59
     - 3.47 / 2.91
     - 3.74 / 3.13
     - 724.6 / 723.6
   * - ff_cold
     - 18.3 / 14.4
     - 1.95 / 1.61
     - 2.93 / 2.96
     - 3.60 / 3.41
     - 844.3 / 830.9
   * - ff_hot_low
     - 6.56 / 8.17
     - 1.46 / 1.54
     - 2.06 / 2.28
     - 2.53 / 2.71
     - 713.5 / 730.3
   * - ss_cold_fast
     - 22.7 / 12.7
     - 2.02 / 1.48
     - 3.08 / 2.73
     - 3.36 / 2.89
     - 797.1 / 801.9
   * - ff_cold_slow
     - 31.8 / 20.6
     - 2.28 / 1.74
     - 3.31 / 3.16
     - 4.13 / 3.68
     - 756.2 / 743.5
   * - ss_hot_high
     - 13.4 / 14.5
     - 1.70 / 1.68
     - 2.47 / 2.68
     - 3.06 / 3.09
     - 665.9 / 673.3

Over the five corners the chain's mid-band transimpedance now spans 50.9
to 81.6 kOhm at rate 0 (1.60 times, 3.7 before) and 8.17 to 17.5 kOhm at
rate 1 (2.14 times, 5.6 before). With the crossings it is 2.06 and 2.53
times. The clean-clone CI run of commit 042e1d0 gives 50.7 to 81.8 kOhm
(1.61 times) and 8.17 to 17.57 kOhm (2.15 times) over its 5, 25 and 50 uA
points (ac bench, extracted pair). Each stage's gain stays within about +-11% (LA1), +-13% (LA2) and
+-14% (buffer) of its middle at rate 0 over all eight points, and within
+-8%, +-16% and +-15% at rate 1. The rate 1 spread of the whole chain
misses the factor of 2 aimed at, because the TIA's own rate 1
transimpedance, which no trim holds, spans 0.86 to 1.21 kOhm: the short rate
bar follows the sheet and its PMOS gate carries it alone at ss_cold. The
stages do not track further because they run in moderate to strong
inversion, where gm R follows the square root of I R^2, while the Widlar
current follows UT/R to the power 0.74 only. LA1 times LA2 is 6.11 at
ff_hot_low at rate 0, its lowest, against the floor of 6 that the offset
rows need.

The gain moved from the cold corners to the hot ones, so the rate 0 chain
gained bandwidth at ss_hot (326.1 MHz, from 308.3, with the TIA's own gain
below) and the rate 1 eye at ff_hot_low rose above its row. The rate 0
eye is 473 mV or more at every corner and 424 mV at the crossing
ss_cold_fast (eye bench, commit 14efbe4 and ``make crossings``). The tails
keep at least 50.3 mV over saturation (LA1 at ff_hot_low, the tightest
point), and the supply current is 3.92 mA at rate 0 and 5.15 mA at rate 1,
typical (current bench, the clean-clone CI run of commit 042e1d0).

Output swing
   output_swing is missed at ff_hot_low, where each side swings 238.6 mV
   against the 250 mV floor, and at the crossing ss_cold_fast (214.1 mV,
   outside CI). At ff_hot_low the buffer does not switch fully at 10 uA pp:
   its tail carries 868 uA hot, and LA1 and LA2 give it about +-120 mV,
   below what its pair needs. At ss_cold_fast it switches but the tracking
   current falls with the cold (about 420 uA into the fast-sheet loads).
   Three changes were tried, each by signoff sim of the ac bench at ss_hot
   and ff_hot_low and the eye at ff_hot_low, on the extracted pair:

   .. list-table::
      :header-rows: 1

      * - Change
        - Swing at ff_hot_low (mV)
        - Rate 0 chain at ss_hot (MHz)
        - Kept
      * - re-centred stages as built (commit 019d145)
        - 237.7
        - 326.1
        - yes
      * - LA2 at 1.25 times its rate 0 current
        - 246.3
        - 325.1
        - no, the rate 0 bandwidth falls below 326 MHz
      * - buffer pair 64 um in place of 48 um
        - 254.4
        - 316.6
        - no, LA2's load costs 3% of the rate 0 bandwidth and rate_bandwidth
          falls to 619 MHz

   The row stays in signoff/pending with its best figure. A buffer that
   switches fully at ff_hot_low needs about ten times the TIA's signal at
   its input, which the stages give only with more bandwidth at ss_hot
   than the rate 0 row leaves.

   The wider TIA core of commit 9e01ed1 ("Noise at rate 1") gave the rate 0
   chain 337.9 MHz at ss_hot, and the buffer pair was tried again on it
   (signoff sim of ac at ss_hot and of the eye at ff_hot_low, 50 uA,
   extracted pair, mismatch left out). A 64 um pair gives 259.6 mV, with
   the chain at 326.6 MHz at rate 0 and 649.8 MHz at rate 1; a 56 um pair
   gives 251.6 mV at 332.3 and 665.8 MHz. Neither is built: the first
   spends all of the bandwidth just won down to the R28 budget, the second
   clears the floor by 0.7%, and neither touches the crossing
   ss_cold_fast. The row stays in signoff/pending.

Rate 1 eye
   With the stages as first re-centred the rate 1 eye was 257.6 mV at
   ff_hot_low. Raising the buffer's rate 1 load from 0.7 to 0.85 of rate 0
   gave 279.0 mV, and the LA rate loads at 4.8 um and then 5.2 um gave
   302.4 and 312.0 mV, with rate_bandwidth at 648.5 and 645.3 MHz at ss_hot.
   LA2's lower output level then took the buffer's tail to 38.7 mV over
   saturation at ss_hot, rate 1, so the buffer tail was doubled in width,
   which gives 63.8 mV. LA2 at 2.5 times its rate 0 current at rate 1 was
   also tried and gave less gain, because LA2's pair left saturation under
   its lower output level (signoff sim of ac, eye and tail_headroom, on
   copies of commit 83c00f8's parents).

TIA bandwidth at rate 0
   The rate hardware had cost the TIA its margin at rate 0 in two ways.
   The rate branch (22 array units from a node behind the gate to the
   output) hung about 120 fF of rppd body on the output, and its node
   followed the output. And out_m moved the shared load bias through the
   main load's gate-drain capacitance, held by a 10 pF thin-oxide gate
   capacitor that leaked at 125 C. The branch is now one short rppd bar
   (2 um x 9.7 um, 1.28 kOhm) from the input to a node with the
   transmission gate at the feedback end, so at rate 0 the node follows
   the input, which hardly moves, and the bar puts about 3 fF on the
   output. The load bias is held by nine 1 pF cap_cmim, which lie over the
   feedback row and do not leak. On the schematic with an ideal capacitor
   the TIA alone gave 405.7, 435.0, 443.9, 449.3 and 460.7 MHz at ss_hot
   with none, 3, 6, 10 and 1000 pF on that node, and a thick-oxide MOS
   capacitor would give only 2.3 to 3.9 fF/um2 at its bias against
   1.5 fF/um2 of cap_cmim that can sit over other devices. The rate and
   bit inverters are 4/8 um and 2/4 um: with minimum inverters the PMOS
   gates followed the input through their channels, which cost a tenth of
   the rate 1 bandwidth and added 46 nA of rate 1 noise.

   The TIA alone (tia_bandwidth) gives 384.6 MHz at ss_hot, 481.5 at tt,
   473.3 at ss_cold and 559.6 at ff_cold at rate 0, and 850.1 to 1209 MHz
   at rate 1 (``signoff run signoff/tia_pair.toml``, SIGNOFF PASS, commit
   d2ba420). The drawn pair grew to 180.5 um x 119.5 um (21,569 um2),
   with a feedback row of 67 bars and the rate bars in the switch channel.
   rate_noise fell from 537 to 500 nA at ss_hot and from 566 to 522 nA at
   ff_hot_low (signoff sim of the noise bench at rate 1, commit d2ba420,
   the stages before their re-centring), of which about 3 nA is the gate
   capacitor's leakage and the rest the short bar and the stronger
   inverters. The row stays missed.

   With the stages of that time the chain reached 316.6 MHz at ss_hot,
   short of 326 MHz. Three attempts on the pair, each on the extracted
   pair at ss_hot: the drawing above (316.6 MHz); 100 fF more on out_m to
   raise the TIA's Q, which gave 2.9% on the schematic but 0.3% extracted,
   where out_m already carries about 100 fF of wiring, and took the TIA to
   379 MHz at 60 fF; and a 44 um input device, whose 3.9% came only from
   the trim code at ss_hot moving from 27 to 28. Two causes remain in the
   pair. The gate's feedback and rate_0 strips couple by 5.1 fF, which is
   Miller feedback because rate_0 follows the input; removing it from the
   extraction adds 4.8% to the chain. And the trim code itself: code 27
   gives 316.7 MHz and code 28 330.9 MHz on the same pair, because the
   long branches that are on put their bodies on the input. A gate at both
   ends of the bar would remove the coupling, but two switches in series
   double the switch resistance (about 0.8 kOhm each at ss, -40 C), which
   needs gates 1.5 times wider to keep the rate 1 transimpedance inside
   0.8 to 1.6 kOhm, and that gives about 770 MHz for the TIA alone at rate 1
   (estimated from 880 MHz on the schematic), under rate_tia_bandwidth.
   The 326 MHz is reached with the re-centred stages instead (above).

Operating points of the benches
   A failed operating point used to pass unseen: ngspice goes on from a
   transient operating point when gmin and source stepping fail, and at
   the crossing ss_cold_fast the eye deck did so at 55 uA (rate 0) and
   50 uA (rate 1) and measured an output that never crossed zero. Every
   command bench now fails on the line "Transient op started" unless its
   deck carries the comment "* transient op intended" with a reason, which
   no deck does. The eye's plain op at that point was fragile, not
   impossible: 55 uA converged where the eye's first light (55.039 uA)
   did not. The eye decks now start from .nodeset lines of every node,
   taken from an op of the receiver at the mean light in a run of its own
   (benches/operating_point.sp). Where both work the two agree to the
   digits printed (tt at 5 uA: 661.43 mV and 0.0154 UI either way;
   ff_hot_low at 50 uA and rate 1: 254.95 mV and 0.0675 UI), and every eye
   point of the corners and crossings reaches a true op (signoff sim of
   the eye bench, commits fb41525 and 861a6ef, the circuit before its
   re-centring).

   Worse, Newton with gmin stepping twice ended on a false solution that
   it took for converged: ibias near -1e15 V with the chain dead (ac and
   noise at tt, 25 uA, rate 1, on the redrawn pair), and LA1's outputs at
   -0.23 V (tail_headroom at tt, 5 uA, and the model's stage deck at tt,
   with the re-centred stages). Both gave failing figures rather than
   passing ones, but neither was a real point. Every bench deck now
   includes benches/operating_point_options.spice: no plain Newton, no
   gmin stepping, source stepping from the start (a power-up of the
   sources), and 1 GOhm from every node to ground. Source stepping found
   the true point in every case above and ran faster (1.4 s against 4.1 s
   for the tail_headroom deck). Its success still depends on the shunt. Of
   the 90 trim searches of the offset bench's mismatch samples at tt,
   ss_hot and ff_cold (commit 83c00f8), 3 failed with 10 GOhm, 5 with
   100 GOhm, 4 with 1 TOhm and none with 1 GOhm (each run by hand with a
   60 s limit). A deck whose source stepping fails runs again with 10 and
   then 100 GOhm, and its log keeps every attempt. The shunt adds no noise
   of its own: the noise bench gave 95.43 and 95.45 nA at tt, 25 uA with
   1 and 10 GOhm, and the ac bench moved by under 0.02%.

   An ngspice analysis solves its own operating point, so a deck with an
   op and then an ac solves twice, and the two need not agree: the offset
   bench divided the op's output by the gain of another state (see "Offset
   at rate 1" and the failure note "Offset divided by another state's
   gain"). It now starts from the operating-point bench's nodesets and
   checks the stage currents of both solves. dcoc_loop, rate_switch,
   supply, tia_loop and the model's chain deck also run more than one
   analysis; they have no such check, and none of their figures was
   compared solve against solve.

Rate toggle with data
   ``make rate-toggle`` now runs data only in a 1.27 us window (five PRBS7
   periods at 500 Mb/s, 40 uA pp) ending 21 us after each toggle, with the
   data's exact mean between the windows and coarse steps there, about
   three CPU-minutes a corner instead of two hours. The toggles and the
   first 19.7 us after each see no data, and the offset loop settles on
   the mean light rather than on LA2's average with limited data, which a
   window this short would hardly move. In the tree of commit 14efbe4 it
   gave no bit error at tt (500 and 500 bits after the two toggles, eye
   568.9 and 848.6 mV) and at ss_hot (500 and 499 bits, 501.5 and
   927.3 mV), at 25 uA (make rate-toggle, extracted pair). From a fresh
   clone of commit ebbe9d1 it gave the same: no bit error at tt (500 and
   500 bits, 569.4 and 848.8 mV) and at ss_hot (500 and 499 bits, 502.1
   and 927.5 mV), in 121 s for both corners. From a fresh clone of commit
   95dd45c, with the wider TIA core and the buffer's lower rate 1 load, it
   gave no bit error either: tt 500 and 500 bits (625.0 and 851.0 mV),
   ss_hot 500 and 500 bits (552.9 and 927.7 mV), in 117 s.

Design failures
---------------

Each note keeps the figures of the run that met the failure and of the run
after its fix, as they were then, so they describe the design of that time
and not the tree as it stands. The notes from "TIA trim switches too weak
at ss_cold" to "Buffer offset with small loads", and "Offset-loop OTA gain
and sink cut-off when hot" and "Bias cascode loop with a second operating
point", come from block testbenches on the schematic, run once outside CI.
The notes from "Offset-loop bench with the TIA loops left open" to "Main
TIA loop rejected by its start-of-sweep phase" come from signoff runs of
the chain on the schematic netlists. The commits of those runs were not
recorded. Later notes name their run.

TIA trim switches too weak at ss_cold
   The first binary switch sizes (an 8 um PMOS on the MSB branch) reached
   only 1/7.9 of their branch at ss, -40 C, 1.08 V. At a 0.64 V level the
   NMOS side is off and the PMOS side, with its n-well at vdd, is near
   threshold. The PMOS devices were made about 3.5 times wider, which gives
   1/27.7.

Mid code 2.9% low with the planned array values
   With a 5.0 kOhm base and 27.6 kOhm units, code 16 gave 3885 Ohm. The
   stage's own output resistance (about 1.6 kOhm) loads the array, so Zt is
   Rf (A - ro/Rf) / (1 + A), not Rf A / (1 + A). The base and units were
   raised by 3% to 5.15 kOhm and 28.4 kOhm.

Feedback capacitor overdamped the TIA
   A 20 fF cap_cmim across the array gave a phase margin of 93 deg and a
   TIA bandwidth of 378 MHz. The input pole (0.53 pF of photodiode and
   wiring plus about 0.45 pF of the input device) already dominates, so Q is
   below 0.7 without the capacitor. It was removed, which gave 84 deg and
   477 MHz. See R9 in the design review.

Output coupling onto the shared load bias
   out_m coupled through the load PMOS overlap capacitance onto pbias,
   which is shared by both TIAs and is a high-impedance node (about 3 kOhm
   and 1.2 pF of gates). A 1 pF cap_cmim from pbias to vdd raised the tt
   TIA bandwidth from 477 to 520 MHz and filters the diode's noise.

Limiting-stage bandwidth with a wide pair
   The LA pair started at 64 um / 0.3 um for a gm/Id near 17, which gave
   LA1 only 0.56 to 0.63 GHz, because LA2's input (mostly overlap
   capacitance through the Miller effect) loaded it with about 200 fF per
   side. A size sweep led to 40 um / 0.2 um, which gives 1.22 GHz at a gain
   of 2.6.

Limiting-stage gain of 3.5 is out of reach at 1.2 GHz
   The gain is about the load drop times gm/Id. With a 0.2 V drop, 3.5
   needs gm/Id near 19.5, deep in weak inversion, where one stage gives only
   about 3.2 GHz of gain-bandwidth. Neutralisation with cross-coupled
   cap_cmim at 0.8 Cgd raised LA1's bandwidth by 14% but cut LA2's by 13%,
   and a 270 mV drop gave 3.08 at 1.25 GHz. The stages stay at a gain of
   2.6 at tt on the block testbench (2.0 at the hot crossings). In the
   chain's loading (LA2 and the buffer after LA1, driven at the TIA
   outputs' level), LA1 and LA2 give 3.21 and 3.23 at
   tt and 2.46 and 2.46 at ff_hot_low (low-frequency gains from the model
   bench's stage responses in the clean-clone CI run of f48b39b).

Tail mirror error in weak inversion
   With the LA tails at l = 0.5 um the two stages ran at 0.38 and 0.47 mA,
   because DIBL gives an Early voltage near 1.5 V. Moving the tails to
   l = 1 um narrowed the spread to 0.36 to 0.47 mA.

Buffer offset with small loads
   The buffer's input offset sigma was 3.40 mV with 2 um x 1.8 um rppd
   loads. Loads of 4 um x 4 um bring it to 3.16 mV over 30 seeds (2.72 mV
   over 200 seeds). The crossing fix below later made them 4 um x 10 um on a
   48 um pair.

Offset-loop bench with the TIA loops left open
   The first chain run of the dcoc_loop bench gave margins of -128 to -6 deg
   and no figure at ss_hot. The bench wired the blocks itself from a copy of
   the top-level wiring that brought out_m and fb_m out as separate nets for
   the TIA loop bench, and it never joined them. Both TIAs ran open loop,
   which raised the gain from the sink to the LA2 output about forty times.
   The bench now joins out to fb of both TIAs with 0 V sources, and the
   margins were 66 to 84 deg on the schematic (65.4 to 84.0 deg on the
   extracted pair in the clean-clone CI run of f48b39b). The copy has since
   gone: the wiring is kept once in ip/coclite_core.spice, whose ports
   include the loop nets, and coclite_rx and both loop benches instantiate
   it.

Eye height at ss_hot
   The first chain run gave 255 mV of eye height at ss_hot against the
   300 mV limit, with no bit errors. The limiting stages give only 2.3 each
   there, so 10 uA pp reached the buffer too small to limit. The LA loads
   were raised from about 1.0 to 1.35 kOhm (0.27 V drop), which gives
   369 mV at ss_hot and 389 MHz of chain bandwidth. LA1's tail then kept
   131 mV at ss_cold and the buffer's tail 208 mV (signoff sim, design
   check outside CI), before the crossing fix below.

Offset-loop OTA gain and sink cut-off when hot
   The OTA's first gain was 68 at tt, because this process's NMOS have an
   Early voltage near 4 V, so the output mirror set it. Self-cascode NMOS
   mirrors and PMOS outputs raised it to 320 to 870. At ff, 125 C, 1.08 V it
   is still 228 at the ends of its range (below the 300 target), and the
   sink still carries 1.9 uA at 0.15 V of gate, because of the threshold at
   that corner. A 0.15 um sink (down from 1 um) brought this from 6.9 uA.
   The residual is under the 4.1 uA pedestal, so both signs are still
   corrected. These are block-testbench figures.

Bias cascode loop with a second operating point
   A separate cascode-gate branch formed a loop that could settle at 23.8 uA
   at ss_cold and 1.08 V in a DC sweep. The cascode gate now comes from an
   rppd on the reference input itself, which removes the loop.

Offset bench indexed a scalar
   The first offset run failed at every point with "indexing a scalar",
   because a one-point .ac leaves a scalar that the deck indexed with [0].
   The deck now divides by the scalar itself.

Phase margin of an integrating loop read as positive feedback
   The first margin routine took a negative real part at the lowest
   frequency as positive feedback, but a pure integrator has a real part
   near zero there. The routine then accepted a phase within 90 deg of
   -45 deg at the sweep start and followed the phase continuously from
   there, so a loop past -180 deg shows a negative margin.

Main TIA loop rejected by its start-of-sweep phase
   With the offset loop closed, the main TIA's return ratio at 1 MHz is
   about 39 at +60 deg, the doublet of the nested offset loop. The
   start-of-sweep test above read that as positive feedback, so tia_loop
   printed only a note for the main loop at tt, ss_cold and ff_cold, and the
   row was judged on the replica alone. Taking the phase where ``|T|`` is
   largest did not help either, because at ff_cold and 50 uA the nested loop
   puts a resonance of ``|T|`` = 128 at -147 deg near 2.1 MHz. The routine
   now reads the loop's sign one decade below its highest falling unity
   crossing. There a negative-feedback loop lags by about 90 deg for every
   20 dB per decade of fall (Bode's gain-phase relation) and an inverted one
   sits 180 deg away, so a phase more than 90 deg from that estimate is
   positive feedback. In every bench run the phase there was within 5 deg of
   the estimate. tia_loop prints pm_main_deg, pm_replica_deg and pm_deg (the
   worse). With the extracted pair the main loop gives 68.2 to 74.9 deg and
   the replica 65.0 to 71.0 deg over the five corners of CI (clean-clone CI
   run of f48b39b). A loop without a falling unity crossing fails the bench.
   A positive-feedback loop is read on the branch 180 deg behind the
   estimate, so it prints a negative margin that fails the row. The main
   loop measured 76 to 81 deg on the schematic and the replica, 73 to 79
   deg, was the worse one at every locked corner, so the row's figures did
   not move. The method has one limit: a loop whose phase has already turned
   more than 90 deg away from the slope estimate a decade below its crossing
   (a large delay, for example) is judged positive feedback and fails, which
   errs on the safe side (tests/test_response.py).

Eye height at the fast, hot, low-supply crossing
   The whole chain at ff, 125 C, 1.08 V with fast passives gave 261 mV of
   eye height at 5 and 50 uA (no bit errors), against the 300 mV limit. At
   10 uA pp the chain does not limit there, so the eye follows the linear
   gain, and every stage loses gain at that point: the tails carry fixed
   currents while the fast rppd lowers each load drop, and gm/Id falls to
   about 11 when hot (16 at ss_cold). The chain gave 28.0 kOhm from iin to
   the output there against 58.8 kOhm at tt (stage gains from .op and .ac at
   50 MHz on the schematic, run by hand outside CI). More LA gain was tried
   first and rejected. LA loads, currents or widths that brought the eye to
   369 mV also raised the gain at the cold corners, and the offset-loop
   margin at ff, -40 C, 1.32 V with slow passives fell to 58.78 deg against
   the 60 deg limit (schematic, outside CI; the run was not recorded). The
   buffer takes the extra gain instead, because it sits after the loop's
   sense point. Its loads went from 4 um x 4 um (277 Ohm) to 4 um x 10 um
   (666 Ohm), its tail from 1.1 to 0.5 mA and its pair from 32 um to 48 um,
   so each side still swings about 0.33 V and the buffer gains 1.70 at the
   crossing (1.12 before). The eye there became 373 mV on the schematic
   (signoff sim on the crossing configuration, outside CI), the supply
   current at tt fell from 4.41 to 3.84 mA (current bench, schematic, commit
   not recorded), and the buffer's own bandwidth fell from about 4.7 to 1.9
   GHz (schematic, run not recorded), which costs the chain about 8% (worst
   360 MHz at ss_hot, ac bench, schematic, commit not recorded). The
   crossing stays in CI as the corner ff_hot_low.

LA1 tail at ss_cold
   The LA1 pair at 40 um / 0.2 um left 131 mV across its tail at ss_cold,
   close to the 120 mV rule. In this process the 0.25 um device has the
   lower threshold in the chain's bias, so the pair went to 0.25 um, which
   gives 148.8 mV at ss_cold and at least 150 mV at the other seven points
   (.op of the schematic chain at each point's trim code, run by hand
   outside CI). It costs about 3% of LA gain when hot.

Layout traps met while drawing the pair
   The generator's devices fail DRC on their own where pads stay unused
   (M1.d on unused gate contacts and on the contacts of 0.3 um fingers,
   M2.d on unwired rppd heads) and at gate vias (M2.b, V1.b, M1.b). The
   script turns the generator's gate via off, draws its own on a Metal1
   stub, and patches the unused pads. A MOS cell with a gate contact on one
   side only sits 0.095 um off its device, so both contacts are drawn and
   one is wired. Tie strips that crossed unused gate-contact poly formed
   transistors that LVS read as sg13_hv_nmos, and they moved 0.3 um clear.
   Magic writes an rppd body on 128/0 with GatPoly only at its heads and
   reads the GDS cell by cell, so EXTBlock (111/0) has to go into every
   rppd cell and cover the body, not only the heads (layout/extblock.py).
   Port labels off the middle of their track failed Pin.f_M3. The first
   GDS came out as out_r.gds, because a foreach loop reused the variable
   that held the output path; the path is now gds_path. Under the planted
   layout fault the replica input became a dangling node, since only nets
   labelled in the top cell keep their names after extraction, and the
   match figure could turn negative. in_r is now labelled in the top cell
   and the figure uses the mean of both magnitudes. These came from
   `make layout` and `signoff run signoff/tia_pair.toml` while drawing.

Planted fault lost its catch when the loop bench grew strict
   The planted fault swapped_dcoc_sense was judged on dcoc_phase_margin.
   Once the loop benches failed (non-zero exit) on a loop without a figure,
   signoff counted the patched runs as errors, not as a row that went from
   pass to fail, and the fault check failed (first clean-clone CI run of the
   extracted chain). With the sense inputs swapped, the operating point
   rails the integrator at vss (0.03 mV at tt, 5 uA), the sink is off and
   the return ratio stays below 0.03 at every frequency, so there is no
   crossing to judge. The offset bench sees the slip directly: the
   integrator sits 0.03 to 0.64 mV from vss against the 50 mV of
   integrator_headroom, and the input offset reads 8.8 to 5.2e5 uA (signoff
   sim of the offset bench at tt on a patched copy, extracted pair). The
   fault is now judged on integrator_headroom. A loop whose sign is positive
   at its crossing is read as a negative margin, so it fails its row with a
   value. dcoc_loop still fails the bench when an unstable loop's
   acquisition does not settle, because every figure it prints must be
   measured.

Noise integrated to 473 MHz
   The noise bench swept ``dec 40 1meg 500meg``. An ngspice noise sweep of
   that kind stops at the last decade point below the stop frequency (473.15
   MHz) and, unlike ac, does not add the stop frequency itself, so in_rms_na
   left out the top 27 MHz and read about 3.7% low (115.47 nA against 119.76
   nA with a linear sweep, at tt and 5 uA, signoff sim of the noise bench,
   extracted pair). The bench now sweeps ``lin 500 1meg 500meg``, which ends
   on both band edges, and a test checks the sweep line. The model's own
   integral runs over exactly 1 to 500 MHz.

Eye fraction of the model set by the sweep's lowest point
   The model's inter-symbol interference first summed every cursor of the
   single-bit response over 100 ns. The TIA admittances are measured in
   place, so below a few MHz they carry the offset loop's droop, and the
   model holds the response flat below 1 MHz. The sum then gave an eye
   fraction of 0.893 at 50 uA against 0.927 at 5 uA at tt (signoff sim of
   the model bench). The cursors now reach eight bits either side, past the
   longest PRBS7 run, which gives 0.962 and 0.971 for the two currents
   on the same netlists (the bench's functions run by hand), and the droop
   stays with the dcoc_corner row.

Model bench failed under the planted fault
   The first clean-clone CI run with the model (before commit d603a93; its
   exact commit was not recorded) met all 24 items of the specification, but
   the planted fault short_la_loads was counted as an error, not a catch: at
   ff_hot_low the model bench exited with "stage has no -3 dB point inside
   the sweep". With 1 um loads (the model bench's stage responses at
   ff_hot_low on a patched copy, extracted pair, run by hand) a limiting
   stage has a gain near 0.35, and above its pole the gate-drain capacitance
   carries the input straight across, so the response flattens near 0.24 and
   never falls to 0.707 of its low-frequency gain. The model had fitted one
   pole to each stage. It now multiplies the measured stage responses (swept
   to 200 GHz) into the chain's response and prints each stage's -3 dB point
   only where it has one. With the fault the sensitivity at ff_hot_low
   becomes 29.5 uA pp against 1.8 uA pp at tt without it (the bench's
   functions run by hand on the same netlists). In the clean-clone CI run of
   f48b39b the fault check read 11.3 to 29.9 uA pp over the five corners,
   all above the 6 uA pp limit, and counted the fault as caught.

Replica low-pass removed a hidden cancellation
   With the replica's output filtered to ref (commit 372ba85), the chain's
   rate 0 bandwidth at tt fell from 403.8 to 359.9 MHz on the schematic and
   the mid-band from 89.1 to 85.9 kOhm (signoff sim of the ac bench before
   and after). out_m moves the shared load bias through the main load's
   gate-drain capacitance, and the replica had cancelled that while LA1
   took out_r directly. A 448 um x 2 um PMOS gate capacitor (about 10 pF)
   on the load bias brought the chain back to 395.5 MHz at tt and
   343.5 MHz at ss_hot on the schematic.

Model counted the filtered replica's noise
   After the low-pass, the model still added the replica's noise
   unfiltered and read 28.9% (tt) and 31.3% (ss_hot) above the chain's
   .noise, so model_noise_agreement failed (signoff sim of the model bench
   on copies of 6dd3454). The model now measures the filter in place, its
   transfer from out_r to ref and the impedance at ref, and applies it:
   1.8% at both corners, 1.5 to 3.5% at rate 1.

Rate gate too wide for the rate 0 bandwidth
   A 96 um PMOS in the rate gate cost 6% of the rate 0 chain at ss_hot on
   the schematic (323.8 against 344.8 MHz with 48 um). Its drain junction
   sits on iin (about 25 fF per 48 um) and its source junction on the
   branch, which follows out through the units. It was halved to 48 um,
   which still carries the branch alone at ss_cold and keeps the rate 1
   transimpedance inside its row (0.85 to 1.30 kOhm).

Rate PMOS metal coupled iin to the branch
   The first redraw of the pair cost the rate 0 chain 22% at ss_hot on
   extraction (266 MHz). The rate PMOS's interdigitated drain and source
   metal coupled iin to the rate branch node by 29 fF, and that node
   follows out through the units at rate 0, so the coupling was Miller
   feedback around the TIA; removing it alone in the extracted netlist
   gave 311 MHz. One strip via per finger, contacts over 20 to 30% of each
   wide finger, the inputs at the top of the switch channel with the rate
   tracks at its bottom, and the rate PMOS sources on a track of their own
   bring it to 5.2 fF, which still costs about 3% (309.5 against
   319.1 MHz without it, a run by hand on the extracted netlist).

Output and feedback tracks coupled main to replica
   Adjacent load-row tracks coupled out_m to out_r by 14.6 fF, and adjacent
   fb tracks, straps and risers coupled fb_m to fb_r by 37 fF, in the first
   redraw. A vss and a vdd track now run between the output tracks (2.2 fF)
   and the rate track between the fb tracks, with the straps 1.4 um apart
   and branch 4 ending on the rate units' straps (about 9.5 fF).

Rate 1 TIA lost 17% on extraction
   The main TIA alone at rate 1 fell from 923 to 762 MHz at ss_hot on the
   first extraction, 5% of it on out_m and 4% on fb_m wiring. 22 rate units
   in place of 20 (2.3% on the schematic) and the wiring fixes above bring
   it to 803.9 MHz (pair configuration, bandwidth bench at rate 1).

Capacitor generator stops at 30 um
   The kit's Magic cap_cmim generator draws no side above 30 um, so the
   low-pass's 2 pF (36.5 um) could not be drawn as one capacitor. It is two
   1 pF capacitors of 25.8 um in the schematic and the layout.

Latch-up rule on the wide gate capacitor
   The 67 um wide PMOS gate capacitor had P+ more than 20 um from an n tie
   (LU.a). A tie along its bottom as well as its left side clears it.

Minimum metal area on short strip stubs
   Metal2 strip stubs under 0.7 um (the bias diode's drain, the capacitor's
   strips) broke M2.d. A Metal2 patch on the diode and a 1.5 um move of
   the capacitor clear it.

Buffer rate switch too wide
   A first 80 um buffer load switch cost the buffer 12% of its own rate 0
   bandwidth (1.93 to 1.70 GHz, block testbench on the schematic). At 16 um
   with a longer rppd (4 um x 8.2 um) the rate 1 load stays within 0.485 to
   0.52 of rate 0 over the corners, and the stages' switched parts cost the
   chain 1.37% at ss_hot (322.84 to 318.42 MHz, signoff sim of the ac
   bench, schematic).

LA2 at three times its current starved the buffer
   LA1 and LA2 are one cell and share the rate 1 load ratio. LA2 at three
   times its rate 0 current dropped half as much again across its loads,
   left the buffer's tail 77 mV at ss_cold and lowered the chain gain (3.54
   against 4.82, block testbench with ideal bias currents). LA2 takes
   twice its current at rate 1.

Offset loop's margin with more limiting gain
   Raising the limiting stages from 25 to 31.25 uA branches (for the rate 0
   eye at ff_hot_low) took the offset loop's margin at the crossing ff,
   -40 C, 1.32 V, slow passives from 63.88 to 62.25 deg at 50 uA (signoff
   sim of dcoc_loop on crossings/coclite.toml). The excess phase is mostly
   the OTA's own mirror poles, which move with its current, so scaling the
   OTA current does not help. Halved output mirrors gave 75.03 deg but
   138 us of acquisition there, which would pass 200 us at ss_cold; 83 kOhm
   of degeneration in the OTA pair gave 73.73 deg but doubled the weight
   of the mirror mismatch (rate 1 offset at tt 0.311 to 0.403 uA over 30
   samples). Shorter NMOS mirror tops (24 um x 2 um) and a fifth integrator
   capacitor (36 pF) give 68.40 deg with 127 us of worst acquisition
   (ss_cold) and leave the offset as it was.

Trim table of every code was no cheaper
   Measuring all 32 trim codes in one ngspice run cost 3.4 s against 3.0 s
   for the six separate runs of the old search, because every op after an
   alter of the trim sources ends in gmin stepping. The search now runs
   inside the deck (five or six codes, 1.06 s), and trim.search checks it
   over the printed table. A known-answer test then showed that a table
   without code 0 breaks when every trial is under 4.0 kOhm, so code 0 is
   measured in that case.

Vectors across ops in an ngspice control loop
   A vector made after an op lands in that op's plot, and the next op hides
   it behind a stale copy in the const plot. The trim loop keeps its state
   in the const plot (setplot const after each op) and carries the test
   voltages as text variables.

Wider input device starved the rate gate
   An 80 um input device in the TIA lowers the input level by about 60 mV.
   The rate gate's PMOS then has only about 0.58 V of drive at ss_cold and
   is nearly off, so the rate 1 transimpedance rose to 2.17 kOhm against
   the 1.6 kOhm row (scratch copies of the pair, schematic). A core scaled
   at the same current density keeps the input level instead.

Main and replica input devices of different length
   With the main input device at 0.16 um and the replica's at 0.2 um,
   out_m sat 28 mV above out_r at ss_cold and 5 uA. The offset loop can
   only sink, so the chain saturated (mid-band 10.8 kOhm at ss_cold
   against 182 kOhm; scratch copy of the pair, schematic). The replica's
   input device must keep the main's length and current density.

Noise total of not a number
   ngspice's integrated input noise (inoise_total) came back as -NAN on a
   scratch copy of the pair, and then in the model bench's own noise run
   at ff_cold, rate 1 and 50 uA (signoff sim at commit 2003d3d), while
   every point of the written spectrum was finite; the bench failed, as it
   must. The noise bench and the model now integrate the written .noise
   spectrum over the band by the trapezoid rule on its square
   (response.noise_rms, with known-answer tests). Where ngspice's total is
   a number, the two agree within 0.08%: 546.86 against 547.29 nA at
   ss_hot and 396.10 against 396.30 nA at tt, rate 1, 25 uA (the runs of
   4832b03), and the failed point reads 337.4 nA.

Operating point taken from a false solution
   ac and noise at tt, 25 uA, rate 1 on the redrawn pair printed a chain
   transimpedance of 0.0057 kOhm and 10,855 nA: Newton with gmin stepping
   had settled with ibias near -1e15 V (signoff sim, commit d2ba420).
   tail_headroom at tt, 5 uA and the model's stage deck at tt did the same
   with the re-centred stages, LA1's outputs at -0.23 V. Cause: gmin
   stepping converges on a point that is no solution of the devices,
   helped by the rppd strings' floating heads of the extraction. Fix:
   source stepping from the start and a shunt on every node, in one
   include for every deck (commits ab76866 to e8fdc56).

Source stepping failed at a few points
   With a 1 TOhm shunt source stepping failed at ss_cold once the buffer
   tail was doubled, and with 10 GOhm a trim search at ff_cold, sample 23,
   ran into a transient op for minutes. Cause: the same ill-conditioned
   nodes; each point went through with another shunt. Fix: 1 GOhm, with
   which no trim search of 90 failed, and the deck runs again with 10 and
   then 100 GOhm where it still fails, and fails if none passes.

Eye op fragile at ss_cold_fast
   The eye's op failed at 55 uA and went on from a transient op; 55 uA
   exactly converged. Fix: nodesets from an op at the mean light.

Rate branch gated at both ends
   A gate at each end of the rate branch would let the branch float at
   rate 0, but two switches in series halve its conductance at ss, -40 C,
   and gates wide enough for the rate 1 transimpedance window leave the
   TIA near 770 MHz at rate 1, under rate_tia_bandwidth. Fix: one gate at
   the feedback end of a short bar on the input.

Minimum rate inverter
   With the 0.3/0.6 um inverter the 48 um PMOS gate's own channel made
   rate_b follow the signal, and the TIA alone fell from 890 to 812 MHz at
   rate 1 on the schematic. Fix: a 4/8 um inverter, and 2/4 um for the
   trim bits, whose minimum inverters added 46 nA of rate 1 noise.

Rate gate strips beside the feedback drops
   The first redraw failed DRC (M2.b, V2.b) where the gate's feedback
   strips met the feedback row's drops. Fix: a track of their own.

Branch 4 riser chosen too early
   The riser of branch 4 ran into the start of branch 3's row, because its
   column was chosen before the branch starts were drawn. Fix: the risers
   are drawn after the starts.

LA2 at 2.5 times its current at rate 1
   To lift the rate 1 eye at ff_hot_low, LA2's rate 1 current went from 2
   to 2.5 times its rate 0 current, and LA2's gain fell from 2.23 to 2.10
   there. Cause: its lower output level took its pair out of saturation
   under LA1's high output. Fix: dropped; the rate loads were raised
   instead.

Buffer tail after the LA rate loads grew
   With the LA rate loads at 4.8 um, LA2's lower rate 1 output level left
   the buffer's tail 38.7 mV over saturation at ss_hot (tail_headroom).
   Fix: a tail twice as wide. That moved the rate 0 buffer current up by
   5% and the rate 0 chain to 325.7 MHz at ss_hot, because the wider tail
   runs at a lower VDS than its diode, so the diode was made 5% wider too.

Tail bench lost the LA tail
   The tail_headroom bench named each tail node inside its stage, and the
   re-centred la_stage brought its tail out as a port, so ngspice had no
   such node. Fix: the bench follows a port up to the net it is wired to.

Toggle window measured from an exact sample
   The toggle's bit count needed a sample exactly at the first judged bit
   and took the ceiling of an inexact float, so it would have failed on
   any real run. Fix: the last sample at or before that bit, rounded
   before the ceiling.

Offset divided by another state's gain
   At rate 1, 55 uA, tt sample 20, the offset bench printed 2879 uA: its op
   found the true state, but the ac's own solve, started from nothing and
   taken by source stepping, found LA1 at 2 mA a device and LA2 off, 2.24
   times the op's stage currents, and a chain gain of 1.3 Ohm at 50 MHz.
   Cause: the deck's two analyses each solve an operating point, and the
   figure joins the output of one to the gain of the other. Fix: both start
   from the nodesets of the operating-point bench, and the bench fails
   unless the two solves' currents in LA1, LA2 and the buffer agree to 1%
   (tests/test_bench.py holds the failing case).

Model trim deck halved by the node shunt
   The clean-clone CI run of commit aeba096 gave trim_yield 0% at every
   corner, and the model put code 16 at 3.139 kOhm against the trim's
   4.011 kOhm at tt. Cause: the model's trim deck (benches/model_trim.sp)
   biased the TIA's input and feedback ports from a slow copy of out_m
   through 1 GOhm and 1 F, and the 1 GOhm node shunt that every deck has
   had since commit f91c1cc made that a divider by two: iin sat at half of
   out_m, out_m rose to 1.04 V and the PMOS loads ran in triode (go 2.98 mS
   against 0.62 mS). A 1 kOhm copy alone was no fix, because it loaded
   out_m by 1 mS at the deck's 1 kHz. Fix: the copy is buffered by a unity
   VCVS ahead of a 1 kOhm, 1 F low-pass. The model now gives 4.016 kOhm at
   code 16 against 4.011 kOhm, trim_yield is 100% at every corner again,
   and the other model figures did not move (sensitivity 1.6293 uA at tt
   either way; signoff sim of the model bench at every corner). The stretch
   row gates nothing, so the fault passed CI unseen; the new row
   model_trim_agreement (at most 2%) holds the model's DC transimpedance at
   the production code against the production trim's own reading, 0.095 to
   0.202% over the corners in that run.


Rate bar contacts in a Metal2 notch
   The first drawing of the longer rate bar, 2 um x 12.5 um, failed DRC
   with two M2.b markers (Metal2 space or notch, at (97.088, 30.932) and
   (96.631, 30.932) um; ``signoff run signoff/tia_pair.toml`` on the tree
   before commit 9e01ed1). Cause: the bar's contacts are 12.98 um apart,
   while the replica's rate and input tracks in the switch channel are
   12.6 um apart, so the lower contact sat 0.19 um past its track and its
   pad and the via's Metal2 formed a notch. The main half, whose tracks
   are 14.7 um apart, was clean. Fix: a 1.6 um x 10 um bar of the same
   squares (1.657 against 1.650 kOhm at tt, in a deck of the two resistors
   alone), whose contacts fall between the tracks of both halves; DRC and
   LVS pass (commit 9e01ed1).

rate_offset missed after the wider TIA core
   The clean-clone CI run of commit 43f0404 missed rate_offset: 1.045 uA at
   tt, 50 uA, rate 1, sample 30, against 1.0 uA (0.937 uA in the run of
   commit 042e1d0). Cause: the row is the worst of 30 samples of a
   distribution with a systematic part of +0.25 uA (the point without
   mismatch, signoff sim --schematic of offset on commit 43f0404) and a
   sigma of about 0.42 uA (the 30 samples of that CI run), so its worst
   case sits near the limit. The systematic part is the offset loop's OTA,
   which holds LA2's outputs 1.37 mV apart at that point (the buffer then
   gives 4.40 mV at the output; an op by hand of the same deck); its
   finite gain at the integrator's level explains little of it, because
   longer self-cascodes on either side moved the systematic part only from
   0.220 to 0.192 and 0.203 uA (runs by hand of the offset deck at tt,
   50 uA, rate 1, on the tree of commit a421c6c). The drawn pair now has more finger devices, and the extracted
   samples came out as other draws; on the schematic, whose devices did
   not change in number, the wider core lowered the worst sample from
   1.094 to 0.932 uA (signoff sim --schematic of offset at tt, 50 uA,
   rate 1, 30 samples, commits bdb9769 and 43f0404). A 64 um buffer pair
   with the 1.65 kOhm bar gave 0.943 uA on the extracted pair and was not
   taken, for the
   bandwidth it costs ("Output swing"). Fix: the rate bar went from 1.65
   to 2.05 kOhm, which raises the gain ahead of the buffer and the OTA by
   the rate 1 transimpedance: 0.906 uA at worst on the extracted pair
   (signoff sim of offset at tt, 25 and 50 uA, rate 1, 30 samples, commit
   a421c6c), and 0.817 uA on the schematic with the 1.6 um x 12.5 um bar.
   The margin rests on the draws: with the systematic part of 0.22 uA and
   a sigma of 0.37 uA, the expected worst of 30 samples is near 0.97 uA.
   Removing the OTA's systematic offset is the next step for the row.

Rate 1 swing over its window at the cold, slow-passive crossing
   ``make crossings`` from a fresh clone of commit a421c6c missed
   rate_output_swing at ff, -40 C, 1.32 V with slow passives: 482.6 mV per
   side at 25 uA against the window's 450 mV (379.0 mV at most in the run
   of commit ebbe9d1). Cause: the wider TIA core and the 2.05 kOhm rate bar
   raise the rate 1 transimpedance by about a third, and the buffer is
   mostly linear at rate 1 (its off side still drops 126 mV there), so the
   swing follows the gain. Fix: the buffer's switched rate 1 loads went
   from 2 um x 25 um (3.27 kOhm) to 4 um x 18 um (about 1.19 kOhm, wide so
   that their mismatch does not grow), which takes the rate 1 load from
   about 0.85 to 0.7 of rate 0. At that crossing the swing is then 420.5 mV
   (signoff sim of the eye with crossings/coclite.toml), and at the five
   corners rate_output_swing spans 197.1 to 315.0 mV, rate_eye_height
   386.2 mV at worst, rate_bandwidth 662.7 MHz at ss_hot and rate_offset
   0.914 uA (signoff sim of eye, ac and offset on the extracted pair).
   2 um x 9 um of the same resistance gave 421.6 mV but 0.925 uA of
   rate_offset. The rate 0 rows do not move (bandwidth 337.8 MHz at
   ss_hot).

Eye plots on the six-column eye table
   ``make plots`` on the run of commit aeba096 stopped with "a row has 6
   columns, not 2": the eye decks had come to write outp and outn beside
   their difference, and the plot still read two columns. Cause: the plot
   had a reader of its own for the table that the eye bench reads. Fix:
   the plot reads it through the bench's reader, which also checks the
   time axes; the curves came out byte for byte the same as with a
   six-column read (commit 6034356).
