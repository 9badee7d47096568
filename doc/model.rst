Model of noise and errors
=========================

The model refers every noise source of the chain to the photodiode current,
integrates it, and turns the result into a sensitivity for a bit error ratio
of 1e-12, at either setting of the rate pin. It also runs the production trim on a Monte Carlo population of
parts to give the trim yield. Its code is ``coclite/model.py`` (equations),
``coclite/model_bench.py`` (the block runs that feed it) and
``coclite/trim_yield.py`` (the yield). The ``model`` bench of
``signoff/coclite.toml`` runs all of it at each corner, on the same netlists
as the transistor benches, so the TIA pair is the extracted one.

Parameters from block runs
--------------------------

The bench first runs the production trim at rate 0, as every bench does, and
then makes these runs at the corner, the trimmed code and the point's rate,
for 5 uA and 50 uA of mean photocurrent at rate 0 and for 25 uA and 50 uA at
rate 1. None of them is the chain's own ``.noise`` run.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - What the model takes from it
   * - receiver operating point
     - ``benches/model_op.sp``
     - node voltages of iin, out_m and out_r, and gm, gmb, gds, drain
       capacitance and the white and flicker channel noise (``sid``,
       ``sfl`` of PSP) of the TIA input devices and loads, the offset sink,
       the pedestal and its mirror diode
   * - TIA ports held
     - ``benches/model_tia.sp``
     - the 3 x 3 admittance matrix of the main TIA's in, fb and out ports,
       in place in the receiver, from 1 MHz to 20 GHz, the admittance of
       the replica's cap_cmim, and the replica's low-pass to LA1: its
       transfer from out_r to ref and the impedance at ref
   * - limiting chain alone
     - ``benches/model_chain.sp``
     - the gain of LA1, LA2 and the buffer, each loaded by the next and fed
       by the bias block (which switches their currents with rate), and the
       noise of the three referred to the LA1 input
   * - TIA pair alone at DC
     - ``benches/model_trim.sp``
     - gm, go and the array conductance of the base and each branch, at
       -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V

The TIA devices are found in the netlist by their connections (gate on iin
or in_r, channel between out and a rail), so the same code reads the ten
fingers of the extracted input device and the single device of the
schematic.

TIA
---

Holding the three ports of the main TIA at their operating point gives its
admittances :math:`Y_{ij}(f)` with i, j in (in, fb, out). The feedback array
sits between in and fb, the amplifier between in and out. Joining fb to out
closes the loop and gives the 2 x 2 matrix :math:`Y` of nodes in and out. The
photodiode (:math:`C_{pd}` behind :math:`R_{pd}`) adds its Norton admittance
:math:`Y_N = sC_{pd}/(1 + sC_{pd}R_{pd})` at in, and only the share
:math:`H_{pd} = 1/(1 + sC_{pd}R_{pd})` of the photocurrent reaches iin. Then

.. math::

   Z_t = -\frac{Y_{21}}{Y_{11}Y_{22} - Y_{12}Y_{21}}, \qquad
   H = -Z_t H_{pd} G_1 G_2 G_3,

where :math:`G_k` is the measured response of LA1, LA2 and the buffer, each
loaded by the next. The bench prints each stage's gain and -3 dB point, the
one-pole figure :math:`A_k/(1 + jf/f_k)` of the stage. The chain's response
uses the measured curves, because a stage with little gain (a fault, for
example) flattens out above its pole through its gate-drain capacitance and
has no -3 dB point at all. With :math:`Y_{11} = Y_g + Y_f`, :math:`Y_{12} = -Y_f`,
:math:`Y_{21} = g_m - Y_f` and :math:`Y_{22} = g_o + Y_f` this is the usual
:math:`Z_t = -R_f A/(1 + A + sR_fC_{in})` with :math:`A = (g_m - Y_f)/(g_o +
Y_f)`. The bench prints the lumped figures (Rf, A, Cin, Cout and the output
pole) for reference. The model itself uses the measured admittances, so the
distributed RC of the array units and the off branches are in it.

Noise sources
-------------

A current :math:`j_{out}` injected at out gives the same output as
:math:`-j_{out}Y_{11}/Y_{21}` injected at in. Each source is referred to in,
divided by :math:`|H_{pd}|^2`, and summed as a one-sided density in A^2/Hz.

.. list-table::
   :header-rows: 1

   * - Source
     - Density at in
   * - feedback array, on and off branches
     - :math:`r C r^H` with :math:`C = 2kT(Y_a + Y_a^H)` of the array's own
       (in, fb) matrix :math:`Y_a` and :math:`r = (1, -Y_{11}/Y_{21})`
   * - input device and load
     - :math:`|Y_{11}/Y_{21}|^2 \sum (S_{id} + S_{fl}/f)`, the sum over the
       fingers of both devices
   * - replica TIA
     - the same two terms with the replica's own input admittance (its
       cap_cmim in place of the photodiode, the wire and the sink), times
       :math:`|Z_{t,r}H_{lp}/Z_t|^2`, because its output reaches LA1 through
       the low-pass :math:`H_{lp}` from out_r to ref
   * - resistor of that low-pass
     - :math:`4kT\,\mathrm{Re}(Z_{ref})/|Z_t H_{pd}|^2`, with :math:`Z_{ref}`
       the impedance at ref
   * - photodiode series resistor
     - :math:`4kTR_{pd}|Y_N|^2`
   * - offset sink
     - :math:`(S_{id} + S_{fl}/f + g_m^2\,4kTR_s)/(1 + (g_m + g_{mb})R_s)^2`
       with :math:`R_s` from the source node voltage over the drain current
   * - pedestal
     - its own channel noise plus that of its mirror diode times
       :math:`(g_{m,ped}/g_{m,diode})^2`
   * - LA1, LA2 and buffer
     - their noise at the LA1 input over :math:`|Z_t H_{pd}|^2`

The replica carries no signal, and its low-pass (about 85 kOhm and 2 pF,
near 0.9 MHz) keeps its noise out of the band. Above the corner the
replica's two terms fall with :math:`|H_{lp}|^2`, and what is left of the
replica is mostly the kT/C tail of the filter resistor: 7.5 nA of the 87.2 nA
total at tt, 5 uA and rate 0, against 1.6 nA for the replica's array and
0.8 nA for its devices (``signoff sim`` of the model bench on the schematic
pair, commit 6dedcc9). Before the model followed the low-pass it counted the
replica unfiltered and read 26% above the transistors at the same point.

The off branches of the array hang on fb as distributed RC lines, so their
noise is in :math:`Y_a`. The model leaves out the offset loop's OTA (its
noise reaches the sink gate through 36 pF, and a hand estimate puts it below
2 nA from 1 MHz up),
the bias block's noise into the TIA loads and LA tails (common to both
sides, so it cancels in the pseudo-differential signal) and the flicker
noise of the rppd, which carries no DC current in the array.

The integrated input noise is

.. math::

   i_{n} = \sqrt{\int_{1\,\mathrm{MHz}}^{f_b} S_{in}(f)\,df},

with :math:`f_b` the bit rate (500 MHz at rate 0, 1.25 GHz at rate 1). This
is what the chain's ``.noise`` bench reports at the same rate. At rate 0 the
model must agree with it within 15% (row model_noise_agreement, both
currents, every corner). At rate 1 the bench prints the same comparison, but
no row judges it.

Sensitivity and BER
-------------------

The decision point sees the whole output band, so the sensitivity takes its
sigma from the output noise over the mid-band gain:

.. math::

   \sigma = \frac{1}{|H(50\,\mathrm{MHz})|}
   \sqrt{\int_{1\,\mathrm{MHz}}^{20\,\mathrm{GHz}} S_{in}|H|^2 df}.

The offset is three sigma of the threshold mismatch that the offset loop
cannot see, the OTA pair and the buffer pair, referred to the input through
the gain from iin to the LA2 output:

.. math::

   I_{os} = \frac{3\sqrt{2A_{VT}^2/(WL)_{ota} + 2A_{VT}^2/(WL)_{buf}}}
   {|Z_t H_{pd} G_1 G_2|_{1\,\mathrm{MHz}}},

with :math:`A_{VT}` = 3.9 mV um from the kit's mismatch library and the pair
sizes read from the netlist. Inter-symbol interference is taken from the
response of :math:`H` to a single bit (2 ns at rate 0, 800 ps at rate 1): with :math:`h_0` its peak and
:math:`h_k` the samples one to eight bits either side, the eye keeps the
fraction :math:`\eta = (h_0 - \sum|h_k|)/|H(50\,\mathrm{MHz})|` of its
height. The half eye must hold Q sigma plus the offset, so

.. math::

   I_{pp} = \frac{2Q\sigma + 2I_{os}}{\eta}, \qquad
   \tfrac12\mathrm{erfc}(Q/\sqrt2) = 10^{-12},\ Q = 7.034,

and the BER at a swing :math:`I_{pp}` is
:math:`\tfrac12\mathrm{erfc}((\eta I_{pp}/2 - I_{os})/(\sigma\sqrt2))`. The
offset loop's slow droop over long runs is left out, because its corner
(at most 232 kHz in the clean-clone CI run of f48b39b, extracted pair) has
its own row, dcoc_corner. The limiting of the later stages is also
left out: the model is linear up to the decision.

Trim yield
----------

At DC the TIA is exactly :math:`Z_t = (g_m - G_f)/(G_f(g_m + g_o))`, with
:math:`G_f` the base conductance plus that of every branch whose bit is set.
The yield draws 2000 parts with a fixed seed. Each part gets a sheet
resistance error (sigma 3.33%, the kit's slow and fast passives taken as
three sigma, drawn only at corners with typical passives because a passive
corner is itself such a draw), a mismatch of the base and of each branch
(the kit's rppd mismatch, 0.38% for a unit over the root of the branch's
unit count), a gm error of 0.96% from the MOS mismatch of the load mirror
and the input device, and an error of 50 uV (assumed) on each voltmeter
reading of the two-point test. The production search of ``coclite/trim.py``
picks the code at 27 C and 1.2 V from these readings, and the part passes
when its true transimpedance stays within 3.8 to 4.2 kOhm at all nine
temperature and supply points. Main-to-replica mismatch is not drawn: the
replica's output is the same at both test currents, so it drops out of the
slope. The trim and the transimpedance rows belong to rate 0, so the bench
computes the yield only there.

Checks
------

``tests/test_model.py`` holds the known-answer tests of the equations: the
4kT/R of a lone resistor, the silence of a capacitor, the integral of one
pole, Q for 1e-12, a one-pole fit, the closed-loop transimpedance and noise
of an ideal TIA, the limits of the degenerated sink, the cursors of a
one-pole chain and the sensitivity sum. ``tests/test_rate.py`` adds the
pieces of rate 1: kT/C from the noise at a node of R and C, the replica's
noise falling with its low-pass, and the cursors of an 800 ps bit.
``tests/test_trim_yield.py`` checks the yield against the closed form of a
known normal spread. Garbled or missing parameters fail in all three.
