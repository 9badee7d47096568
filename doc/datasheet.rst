Coclite datasheet
=================

Coclite is a 500 Mb/s optical receiver front end for IHP SG13G2 at 1.2 V.
It takes the current of an external photodiode at iin and drives a CDR
input with a limited differential CML signal at outp and outn. Its main
figure is a transimpedance of 4.0 kOhm, trimmed once in production at 27 C
and 1.2 V and then held within 5% from -40 to 125 C and from 1.08 to
1.32 V. The rate pin selects a second line rate of 1.25 Gb/s, at about a
third of the transimpedance.

The photocurrent goes into a common-source NMOS TIA with a PMOS
current-source load and a segmented rppd feedback array set by five trim
pins. An identical replica TIA, whose input is held by a 0.5 pF cap_cmim,
gives the reference of the pseudo-differential signal through a 0.93 MHz
low-pass, so its noise stays out of the signal. Two resistive-load
differential limiting stages (LA1, LA2) and a CML buffer follow. Their
currents come from a Widlar source fed by the bench current, which follows
the rppd sheet and the temperature, so their gain holds over the corners. An offset
loop senses the LA2 outputs through a passive low-pass, integrates the
difference in an OTA on 36 pF, and sinks the mean photocurrent (ambient
light and dark current, 0 to 55 uA) at iin. Every block is hand-written
SPICE with sg13_lv MOS, rppd resistors and cap_cmim; the two TIAs and their
arrays are drawn in Magic and simulated from the extracted layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iin
     - input
     - photodiode anode; the photocurrent flows in, and the node sits at the
       VGS of the TIA input device (0.48 to 0.64 V over the corners: the
       model bench's operating point, extracted pair, in the run named
       under Results)
   * - ibias
     - input
     - 50 uA reference current, driven in from vdd
   * - trim0 to trim4
     - input
     - feedback array code, trim4 the MSB; a 1 switches a branch in and
       lowers Rf
   * - test
     - input
     - 1 turns the offset loop off (integrator to vss) and puts the TIA
       outputs on atestp and atestn
   * - rate
     - input
     - static CMOS; 0 for 500 Mb/s, 1 for 1.25 Gb/s. The production trim is
       taken at 0, and the code holds at both rates
   * - atestp, atestn
     - output
     - main and replica TIA outputs for the production voltmeter
       (1 GOhm assumed)
   * - outp, outn
     - output
     - CML into 100 fF per side, light drives outp up. At the eye's flat
       top (eye bench, in the run named under Results): at rate 0,
       301.6 mV per side around 1.00 V at tt and 5 uA, and 238.6 to
       327.4 mV around 0.84 to 1.13 V over the corners; at rate 1,
       286.3 mV per side around 0.84 V at tt and 25 uA, and 158.5 to
       325.7 mV around 0.65 to 0.97 V over the corners

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - photodiode
     - 0.5 pF in all at iin (photodiode, pad and ESD protection
       together), with 50 Ohm in series. The bandwidth row is met with
       that total; with 1 pF the chain reaches 242.5 MHz at ff_hot_low
       (stretch row, ac bench, extracted pair, in the run named under
       Results). The benches place the whole capacitance behind the
       50 Ohm.
   * - mean photocurrent, rate 0
     - 0 to 55 uA, with 10 uA peak-to-peak of PRBS7 data at 500 Mb/s
   * - mean photocurrent, rate 1
     - 25 to 50 uA, with 40 uA peak-to-peak of PRBS7 data at 1.25 Gb/s
   * - load
     - 100 fF per side (CDR input)
   * - bias
     - 50 uA into ibias

Production trim
---------------

The part is trimmed once at 27 C and 1.2 V. With test at 1, the offset
loop is off and its pedestal still flows, and the tester reads atestp -
atestn with a voltmeter at two test currents into iin, 0 and 10 uA. The
slope gives the DC transimpedance, and the pedestal and the replica's level
cancel in it. A successive approximation from trim4 down keeps each bit
while the transimpedance stays at or above 4.0 kOhm, and the nearer of the
final code and the next one up (lower Rf) is kept, so at most six codes are
measured. The code is then held by the trim pins. ``coclite/trim.py`` is
the procedure, and every bench of the signoff run runs it first on the same
process, passive corner and mismatch sample.

Operation at 1.25 Gb/s
----------------------

With rate at 1 each TIA switches a short rppd bar of 2.05 kOhm in
parallel with the trimmed array, and the limiting stages and the buffer
switch in lower loads (about 0.55 of rate 0 in LA1 and LA2, 0.7 in the
buffer) and, in LA2 and the buffer, about twice the current (ratios of
the drawn sizes in ``ip/``, not of a run). The
code of the production trim at rate 0 stays on the trim pins. The
transimpedance at rate 1 follows the bar's sheet resistance and the rate
gate, and is not trimmed: row rate_transimpedance gives its spread over
the corners and the temperature and supply ends. The offset loop is the
same at both rates, and its corner falls with the transimpedance at
rate 1.

The rate 1 rows hold at 25 and 50 uA of mean photocurrent. Below that the
offset loop acquires more slowly at rate 1, because the sink's
transconductance falls with its current: 161.1 us at ss_hot and 5 uA
against 106.6 us at 25 uA (signoff sim of the dcoc_loop bench at rate 1 on
the extracted pair, on the tree of commit 95dd45c).

Supply rejection
   The replica's low-pass leaves supply noise above 0.93 MHz uncancelled.
   The supply bench runs an ac from vdd to the differential output at both
   rates and refers it to the input through the chain's transimpedance,
   as the curve below shows. It is not a row.

Results
-------

The tables come from ``signoff run signoff/coclite.toml`` and ``signoff
run signoff/tia_pair.toml`` in the clean-clone run of ``.ci/run`` at
commit 95dd45c (1099 s on 8 cores). The pair's configuration ended SIGNOFF
PASS and the chain's SIGNOFF OPEN, with every row of the specification met
and one row of our own missed (output_swing at ff_hot_low, 242.3 mV per
side against 250 mV, listed in ``signoff/pending``). ``python3 -m
coclite.results`` wrote them from that run. The chain rows run on the TIA pair as extracted
from its layout (capacitance only) and on the schematics of the other
blocks with estimated wire loads. The model rows come from the model of
``doc/model.rst``, whose block runs use the same netlists. The pair's own
rows run on the extracted pair alone. A stretch row gates nothing. Every
chain bench first runs the production trim at rate 0 on the same process
corner, passive corner and mismatch sample, applies that code, and then
sets the row's rate. The second table holds the rows at 1.25 Gb/s, each
beside the worst figure of its row at 500 Mb/s.

.. include:: results.rst

The corners are tt (1.2 V, 27 C, typical passives), ss_hot (1.08 V,
125 C, slow passives), ss_cold (1.08 V, -40 C, slow passives), ff_cold
(1.32 V, -40 C, fast passives) and ff_hot_low (ff, 1.08 V, 125 C, fast
passives). The stretch row bandwidth_1pf is unmet at every corner (242.5
to 297.1 MHz in the run named above); its three attempts are in ``doc/design_notes.rst``.

Sensitivity
-----------

The sensitivity row is the peak-to-peak photocurrent at which the model
gives a bit error ratio of 1e-12 at the decision point after the buffer:

* the noise sigma of the whole output band (1 MHz to 20 GHz) referred to
  the input through the mid-band gain, from the thermal noise of both
  feedback arrays at the trimmed code, the channel noise of both TIAs'
  devices, the photodiode's series resistance, the offset sink and
  pedestal currents at iin, and the first limiting stage;
* Q = 7.034 for 1e-12 from the Gaussian tail, so the half eye holds
  Q sigma;
* three sigma of the threshold offset that the offset loop cannot see (the
  OTA and buffer pairs), referred to the input;
* the eye closure by inter-symbol interference of the modelled chain
  response, eight bits either side of a single 2 ns bit.

Left out are the offset loop's droop over long runs (it has its own row,
dcoc_corner), the noise of the bias mirrors and of the offset loop's OTA,
and the limiting of the later stages. In the run named under Results
(model, on the extracted pair and the schematics of the other blocks) the
figure at tt is 1.49 uA pp at 5 uA and 1.55 uA pp at 50 uA mean
photocurrent; the worst is 1.80 uA pp at ff_hot_low and 50 uA, against the
limit of 6 uA pp. At 1.25 Gb/s the same model, with 800 ps bits, the band
to 1.25 GHz and 25 and 50 uA, gives 4.95 uA pp at tt and 6.59 uA pp at
ff_hot_low against the rate row's 10 uA pp.

Curves
------

The PNG files below are generated by ``make plots`` (``coclite/plots.py``)
from the run folders of the same signoff run, and ``make layout-plot``
draws the layout from the GDS that ``make layout`` builds.

.. figure:: chain_ac.png

   Chain response from 10 kHz to 20 GHz at the corners, extracted TIA pair.
   The low -3 dB point is the offset loop's corner.

.. figure:: noise_density.png

   Input-referred noise density from 1 to 500 MHz, from .noise on the
   whole chain, extracted TIA pair.

.. figure:: eye_tt.png

   Eye at tt, 5 uA mean photocurrent, extracted TIA pair.

.. figure:: eye_worst.png

   Eye at the corner and current with the lowest eye height, extracted TIA
   pair.

.. figure:: model_zt_code.png

   Transimpedance against trim code at 27 C and 1.2 V at each corner, from
   the model's DC equation with the array conductance and gm of the pair
   alone.

.. figure:: transimpedance_held.png

   Transimpedance after the trim at 27 C and 1.2 V, held over temperature
   and supply, extracted TIA pair.

.. figure:: model_ber.png

   Bit error ratio against input swing at tt, from the model.

.. figure:: chain_ac_rate1.png

   Chain response at rate 1 (1.25 Gb/s), 25 uA mean, extracted TIA pair.

.. figure:: noise_density_rate1.png

   Input-referred noise density at rate 1 from 1 MHz to 1.25 GHz,
   extracted TIA pair.

.. figure:: eye_tt_rate1.png

   Eye at rate 1 at tt, 25 uA mean, 40 uA peak-to-peak, extracted TIA pair.

.. figure:: eye_worst_rate1.png

   Eye at rate 1 at the corner and current with the lowest eye height,
   extracted TIA pair.

.. figure:: supply_rejection.png

   Supply rejection at both rates at tt, 25 uA mean, referred to the input
   (supply bench run by ``make plots`` on the tree of commit 95dd45c;
   extracted TIA pair).

.. figure:: tia_pair_layout.png

   Layout of the TIA pair, 179.1 um x 119.5 um (21,401 um2).
