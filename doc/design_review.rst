Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked concrete cases by hand (headroom,
range, stability and start-up at the worst corner) and reported only faults
they could show. A second reading of the plan added R13 and R14. After the
first block simulations the changed plan was reviewed again in the same way,
which gave R15 to R19. A review of the first whole chain (a clean-clone CI
run, the netlists and runs outside CI) gave R20 to R22, and the work on the
model of noise and errors gave R23 to R25. The plan for the 1.25 Gb/s rate
was reviewed in the same way before it was built, by one reviewer who read
the specification, the changed plan and the netlists and worked by hand from
the operating points; that gave R26 to R33. The plan for gain and swing that
hold over the corners was reviewed the same way by one reviewer, who worked
by hand from the figures of the clean-clone CI run of a47415f; that gave R34
to R40. The fixes of R18 and R21 change sizes inside the planned blocks, not
the architecture, so they were not reviewed again, and neither were the
changes of size made while the rate hardware was built (the gate capacitor
on the TIA load bias, the limiting-stage currents, the offset loop's mirror
and integrator) or while the gain was re-centred (the TIA's rate branch as
one short rppd bar with its gate at the feedback end, the cap_cmim on the
TIA load bias, the limiting stages' and buffer's pairs in isolated p-wells),
which the design notes record. Severity is serious where a row of the
specification would fail, minor where a budget or a target would.

Chain figures come from ``signoff run signoff/coclite.toml``, with the TIA
pair extracted from its layout since R20 and on the schematic netlists
before. Block figures come from block testbenches on the schematic run once
outside CI. The commits of the runs behind R1 to R18 were not recorded;
later entries name their run, most often the clean-clone CI run of
f48b39b.
Every "covered by" entry names a run or test that exists in this tree.
Tests are in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Production trim at tt or ff with the switches at the output end of
       each branch. In test mode the sink is off, so the test current and the
       pedestal pull out_m down by up to 0.23 V, the PMOS switches leave
       conduction, the slope reads high and the search runs to code 31
       (3.52 kOhm, -12%).
     - serious
     - Transmission-gate switches at the input end of each branch, where the
       level stays at VGS of the input device. Test currents of 0 and 10 uA,
       test-pin transmission gates, a 1 GOhm voltmeter.
     - Rows transimpedance (trim bench at every corner, at -40, 27 and
       125 C and 1.08, 1.2 and 1.32 V) and transimpedance_untrimmed;
       ``tests/test_trim.py``.
   * - R2
     - ff_cold and the crossing ff, 125 C, 1.08 V at 5 uA. A five-transistor
       OTA cannot pull its output below its tail node (about 0.6 V), so the
       sink carries 20 to 40 uA against the 9 uA needed and LA1 and LA2 sit
       at one rail.
     - serious
     - OTA with a mirrored (symmetrical) output that reaches within 0.15 V of
       vss, DC gain of at least 300.
     - Row integrator_headroom (offset bench, at least 50 mV from either
       rail at 0, 5, 50 and 55 uA, every corner); eye and function rows at
       ff_cold. The OTA output reaches 0.002 V at the crossing on the dcoc
       block testbench (design notes).
   * - R3
     - The dcoc sense inputs swapped at any corner. The operating point lands
       on the same balance, .ac and .noise magnitudes do not change, and an
       unwrapped phase reads a margin of 270 deg, so only a start away from
       the settled point shows it.
     - serious
     - The margin routine gives a positive-feedback loop a negative margin
       (the branch 180 deg behind), the dcoc_loop bench fails (non-zero
       exit) when the loop has no falling unity crossing or no corner is
       found, and it runs acquisition transients from test = 1 and from
       the integrator near vdd. With the present wiring the operating point
       of the swapped loop rails the integrator at vss (0.03 mV at tt,
       signoff sim of the offset bench on a patched copy, extracted pair), so
       the loop has no gain and the offset bench shows the slip.
     - Rows integrator_headroom (the planted fault swapped_dcoc_sense is
       judged on it), offset, dcoc_phase_margin, dcoc_corner and
       dcoc_acquisition at every corner; ``tests/test_response.py``
       (positive feedback gives a negative margin, a phase past -180 deg
       gives a negative margin) and ``tests/test_bench.py``.
   * - R4
     - Any corner. Keeping each bit while Zt stays at or above 4.0 kOhm ends
       on the last code above target, 0 to +1.13% high.
     - minor
     - After the search, the final code and the next one are measured and
       the nearer is kept.
     - ``tests/test_trim.py`` (target between two codes, nearer code below
       and above).
   * - R5
     - 125 C. rppd drifts +2.05% from 27 C with TC2, not 1.7%.
     - minor
     - A must lie between 10.4 and 13.6 at 125 C and between 15.9 and 23.8
       at -40 C so that the drifts cancel.
     - Row transimpedance at -40, 27 and 125 C; A against temperature in
       the design notes.
   * - R6
     - ff_cold. The replica's 0.5 pF cap_cmim is 10% low while the bench
       photodiode is fixed, so the replica's margin is about 3 deg below
       the main loop's.
     - minor
     - tia_loop prints pm_main_deg, pm_replica_deg and pm_deg (the worse)
       every run, and fails when either loop gives no figure (R20).
     - Row tia_phase_margin.
   * - R7
     - ff_cold. The TIA level is lowest there, so the PMOS switch side and
       LA1's tail are tightest, not at ss_cold.
     - minor
     - Transmission gates checked against 1/20 of their branch at both cold
       corners; LA1's tail keeps 120 mV at both.
     - Operating points in the design notes; rows transimpedance and
       eye_height at ff_cold.
   * - R8
     - ss_hot at 50 uA. The buffer offset divides by the gain to the LA2
       output (38 to 49 kOhm), not 100 kOhm, and a low-gain OTA adds a few
       millivolts of systematic error.
     - minor
     - OTA gain of at least 300 and a larger buffer pair.
     - Rows offset and offset_range_ends (30 mismatch samples).
   * - R9
     - tt. With about 140 fF on the TIA output the loop was expected to have
       Q near 1.1 and 47 to 50 deg of margin.
     - minor
     - The case did not hold in simulation (TIA block testbench). The
       input pole dominates, and without a feedback capacitor the margin
       was 77 to 84 deg at every corner and code. A 20 fF capacitor cut
       the TIA bandwidth to 378 MHz, so it is left out.
     - Rows tia_phase_margin and bandwidth at every corner.
   * - R10
     - ss_hot. The off branches of both arrays hang on the inputs as RC
       lines and add noise, about 150 nA in all at 125 C.
     - minor
     - Noise split taken at 125 C, units at most 1 um wide (0.5 um used).
     - Row noise at every corner.
   * - R11
     - ss_hot. The decision point sees the whole output band, so the
       sensitivity is 3.7 to 4.2 uA pp, not 3.5.
     - minor
     - The model takes sigma from the whole-band output noise.
     - Row sensitivity at every corner, with both currents: 1.47 to
       2.30 uA pp (clean-clone CI run of f48b39b, model); see R24.
   * - R12
     - ss_hot. About 80 rppd instances make the eye run the longest.
     - minor
     - None needed.
     - CI run time, printed by .ci/run.
   * - R13
     - 55 uA of light with 3 uA of mismatch. 50 uA of ambient light, 5 uA
       of data mean and the 4 uA pedestal need a sink of 62 uA, over the
       planned 60 uA, so the integrator rails and about 2 uA stays
       uncorrected.
     - serious
     - Sink sized for at least 65 uA at every corner (111 to 172 uA at the
       top of the OTA range on the dcoc testbench).
     - Rows offset_range_ends (0 and 55 uA, 30 samples),
       integrator_headroom (0 to 55 uA), eye_height_ambient,
       jitter_ambient and function_ambient (55 uA).
   * - R14
     - ss_hot with 285 Ohm/sq rppd. A bench that applied the mid code would
       see 4.64 kOhm instead of the trimmed 4.25 kOhm, which flatters
       offset, noise and eye height by about 9%.
     - serious
     - Every bench first runs the production trim at 27 C and 1.2 V on the
       same process, passive corner and mismatch sample and applies that
       code. The decks give no default code, so a missing code is an
       ngspice error and fails the run.
     - Every bench (coclite/bench.py prints trim_code); ``tests/test_spice.py``
       (no bench defines the trim bits).
   * - R15
     - ss_hot, 10 uA pp, with limiting stages of gain 2.3. The chain stays
       linear and gives about 271 mV of differential output, under the
       300 mV eye height.
     - serious
     - The case held in simulation (255 mV at ss_hot). The LA loads were
       raised to 1.35 kOhm, which gave 369 mV. The buffer gain of R21 adds
       to it.
     - Rows eye_height, eye_height_ambient and eye_height_mismatch (10
       samples at tt) at ss_hot.
   * - R16
     - ss_hot at the lower chain gain (21.5 kOhm to the LA2 output). The OTA
       and buffer offsets refer to 0.52 to 0.56 uA at the input.
     - serious
     - Did not hold after the load change of R15. The worst of 30 samples
       is 0.185 uA (tt, 50 uA).
     - Rows offset and offset_range_ends.
   * - R17
     - ss_hot with the real LA1 input load (84 fF on out). The TIA alone
       reaches about 342 MHz and the chain about 292 to 310 MHz.
     - serious
     - Did not hold in the chain run, which gives 389 MHz at ss_hot. The
       1 pF photodiode (stretch row) reaches only 260 MHz there.
     - Rows bandwidth and bandwidth_1pf.
   * - R18
     - ss_cold. The LA1 pair is the same short device as the TIA input, so
       its tail sits at 118 to 132 mV, at the 120 mV rule.
     - minor
     - The case held (131 mV at ss_cold). The LA pair went from 0.2 um to
       0.25 um, whose threshold is lower here, which gives 148.8 mV at
       ss_cold and at least 150 mV at the other locked corners and the four
       crossings.
     - Operating points of the chain at eight points in the design notes
       (run outside CI); eye rows at ss_cold and ff_cold.
   * - R19
     - The dcoc figures were taken with a 49 kOhm chain stand-in. At the
       real chain gain the corner could fall under the 20 kHz target.
     - minor
     - Measured in the chain: corner 38 to 232 kHz, margin 65.4 to
       84.0 deg, acquisition at most 101.7 us (clean-clone CI run of
       f48b39b, extracted pair).
     - Rows dcoc_corner, dcoc_phase_margin and dcoc_acquisition.
   * - R20
     - tt, ss_cold and ff_cold with the offset loop closed. The main TIA's
       return ratio at 1 MHz is about 39 at +60 deg (the nested offset
       loop's doublet), the margin routine's start-of-sweep test rejected
       it, and tia_loop printed only a note, so tia_phase_margin was judged
       on the replica alone.
     - serious
     - The loop's sign is read one decade below its highest falling unity
       crossing against Bode's gain-phase estimate, both margins are printed
       every run, and a loop with no figure fails the bench. The main loop
       measured 76 to 81 deg on the schematic (signoff runs before commit
       c2d200c, commit not recorded) and measures 68.2 to 74.9 deg on the
       extracted pair, above the replica (65.0 to 71.0 deg; clean-clone CI
       run of f48b39b).
     - Row tia_phase_margin at every corner; ``tests/test_response.py``
       (doublet and resonance ahead of a clean crossing, positive feedback,
       no crossing, main and replica each the worse one) and
       ``tests/test_bench.py`` (a missing loop fails the bench).
   * - R21
     - ff, 125 C, 1.08 V with fast passives, the crossing that the locked
       corners leave out. At 10 uA pp the chain does not limit, every
       stage loses gain to the fast rppd and the hot gm/Id, and the eye
       height is 261 mV.
     - serious
     - The case held on the whole chain (schematic, run outside CI and not
       recorded). More LA gain would cut the offset-loop margin at ff,
       -40 C, 1.32 V with slow passives (58.78 deg, same kind of run), so
       the buffer, which sits after the loop's sense point, takes a gain of
       1.7 on 666 Ohm loads at 0.5 mA (design notes). The crossing is kept
       as the corner ff_hot_low, where the eye height is 363.0 mV on the
       extracted pair (clean-clone CI run of f48b39b).
     - Every row at the corner ff_hot_low, eye_height and
       eye_height_ambient in particular; the four crossings in the design
       notes.
   * - R22
     - Mismatch only at tt. The offset at the hot and cold extremes, the
       held transimpedance with main-to-replica mismatch inside the trim,
       and the eye under mismatch were not sampled.
     - minor
     - Rows of our own with fixed seeds.
     - Rows offset_extremes (30 samples at ss_hot and ff_cold),
       transimpedance_mismatch (30 samples at tt, at the four ends of
       temperature and supply), eye_height_mismatch and function_mismatch
       (10 samples at tt).
   * - R23
     - tt, 5 uA. The noise bench's ``dec`` sweep stopped at 473 MHz, so the
       noise row integrated 1 to 473 MHz and read 3.7% low (115.5 against
       119.8 nA). The margin to 200 nA hid it.
     - minor
     - A linear sweep that ends on 1 and 500 MHz. The model integrates the
       same band.
     - Row noise at every corner; ``tests/test_bench.py`` (the sweep line);
       row model_noise_agreement compares the two integrals.
   * - R24
     - R11 again, with the model. The whole-band sigma at the decision
       point is below the 1 to 500 MHz input noise, not above it as the
       hand estimate of R11 had it, because the input-referred density
       rises above the chain's bandwidth where the output no longer sees
       it (tt, 5 uA: 105.2 against 117.8 nA, clean-clone CI run of
       f48b39b, model).
     - minor
     - None needed. The sensitivity uses the whole-band sigma, the offset
       the loop cannot see and the ISI of the modelled response, and
       meets 6 uA pp with margin.
     - Row sensitivity at every corner, with both currents;
       ``tests/test_model.py``; the planted fault short_la_loads (LA loads
       1 um long) fails it.
   * - R25
     - ff_hot_low and ss_hot with a 1 pF photodiode. The TIA is overdamped
       there (Q about 0.45, worked by hand from the operating point in the
       design notes) and gives 264 MHz on its own (schematic, run not
       recorded); more gain or a cascode raises Q at 0.5 pF and -40 C until
       the TIA margin falls to 51.6 deg (tia_loop by signoff sim on the
       schematic configuration of the attempts, outside CI).
     - minor (stretch)
     - None within this architecture at 1.2 V. Three attempts are in the
       design notes, the best 295.5 MHz at a margin the drawn pair would
       not keep.
     - Row bandwidth_1pf (stretch, printed); signoff/pending.
   * - R26
     - ss_hot and ff_hot_low at rate 1, 0.5 pF. The built TIA is about
       0.39 GHz at ss_hot at rate 0, not 0.8 GHz. With Rf at 1.63 kOhm a
       two-pole hand model gives 0.61 to 0.73 GHz for the TIA and about
       0.62 GHz for the chain, before the rate gate's capacitance, so
       750 MHz is out of reach.
     - serious
     - Budgets rebased on the built TIA and taken at ss_hot. Rf near 1.3 kOhm
       at rate 1 (22 array units in parallel with the array, 0.85 to
       1.30 kOhm of transimpedance with the rate 0 code), stage loads
       lowered and currents raised at rate 1, the buffer on half loads and
       twice the tail. The row is 625 MHz with a 750 MHz target at tt.
     - Row rate_bandwidth at every corner and both currents; the pair's own
       row rate_tia_bandwidth (the main TIA alone at rate 1, extracted).
   * - R27
     - ss_hot at rate 1, 25 uA. The amplifier noise rises as f squared above
       about 40 MHz, so the wider band multiplies each TIA's noise by about
       4, and the two TIAs alone would reach about 460 nA.
     - serious
     - The replica reaches LA1 through an 85 kOhm and 2 pF low-pass
       (0.93 MHz), which takes its noise out at both rates. Its kT/C adds
       about 8 nA at rate 0 and 29 nA at rate 1 referred to the input. The
       cost is supply rejection above the corner, which the datasheet
       gives at both rates. Filtering the replica also removed the
       cancellation of the main output's coupling onto the shared load
       bias, which cost 11% of the rate 0 bandwidth until a 10 pF gate
       capacitor was placed on that node; 9 pF of cap_cmim, which does not
       leak when hot, holds it now (design notes).
     - Rows noise and rate_noise at every corner; model_noise_agreement;
       the supply bench. rate_noise is still missed at the hot corners
       (signoff/pending).
   * - R28
     - ss_hot at rate 0, 5 uA. A rate gate of 1/20 of its branch hangs 120
       to 130 fF on iin, and switched loads add 14 to 28 fF on each limiting
       stage output, so the chain would fall near 295 MHz and fail
       specification row 2.
     - serious
     - A 48 um PMOS and 6 um NMOS rate gate (about 1/9 of the branch at
       ss_cold, its spread carried in rate_transimpedance), load switches at
       the vdd end behind their rppd, and a redrawn pair with a shorter iin
       net and the rate gate's drain and source tracks kept apart. The pair
       still costs more than its share (8% against about 2.5%), because
       the rate PMOS couples iin to the branch node by about 5 fF, which
       acts as Miller feedback at rate 0; the row holds at 308.4 MHz at
       ss_hot on the extracted pair.
     - Rows bandwidth, noise, tia_phase_margin and bandwidth_1pf at rate 0
       on the redrawn pair at every corner; the pair's own row
       tia_bandwidth.
   * - R29
     - rate_switch at ss_hot. Two toggles with 20 us after each are at least
       41 us of whole-chain transient at a 20 ps step, about 80 times the
       eye run, over an hour a corner.
     - serious
     - In CI the toggle runs with a 25 uA DC input at 20 ns steps, and the
       LA2 output and the integrator node, both referred to the input, are
       held to 5 uA 20 us after each toggle (a quarter of the rate 1 eye's
       half swing). The toggle with data is the make target ``rate-toggle``.
     - Row rate_switch at tt and ss_hot. The make target was started and
       stopped unfinished (design notes), so the toggle with data has no
       result yet.
   * - R30
     - ss_cold at rate 1. Doubling LA1's current in the same pair lowers its
       source by about 36 mV, from 149 mV to about 113 mV, and its tail
       device leaves saturation.
     - serious
     - LA1 keeps its current at both rates (31.25 uA into its pin) and only
       its loads switch. LA2 and the buffer take twice their current at
       rate 1.
     - LA1's tail at both rates at ss_cold and ff_cold in the design notes
       (136.4 / 141.9 mV and 146.4 / 150.6 mV); rows rate_eye_height at
       ss_cold and ff_cold.
   * - R31
     - The drawn offset loop's own row was to be an OTA gain of 300, which
       the built OTA misses at ff, 125 C, 1.08 V at the ends of its range.
     - minor
     - Its row will be the sink range once the block is drawn.
     - Not built yet: the offset loop is not drawn (signoff/pending).
   * - R32
     - Each drawn block was to lose its estimated wire loads, but they sit
       on nets between blocks, which no block's extraction holds.
     - minor
     - The wire loads stay in coclite_core until the top-level wiring is
       drawn.
     - ip/coclite_core.spice keeps them; every chain row.
   * - R33
     - The rate 1 eye needs a step near 8 ps for its 40 ps edges, so ten of
       them roughly double the chain part of CI.
     - minor
     - The eyes run at an 80 ps (rate 0) and 32 ps (rate 1) step cap, and
       the production trim runs in one ngspice run a point, with the
       figures compared before and after in the design notes.
     - The CI time and CPU time that .ci/run prints.
   * - R34
     - tt at rate 1, 25 and 50 uA, 30 samples. A tracking bias current
       equals today's at tt, so it does not move rate_offset, where the
       buffer's (about 3.2 mV) and the OTA's (about 1.5 mV) offsets divide by
       about 5.4 kOhm from iin to LA2. At rate 0, loads re-centred for
       ff_hot_low would lower that gain, and the offset was already 0.400 of
       0.5 uA at the fast, hot crossing on the schematic.
     - serious
     - LA1 times LA2 at least 6 at rate 0 at every corner; offset_extremes
       runs at ff_hot_low too; rate_offset is met by more gain to LA2 at
       rate 1 or a larger buffer pair, with the sense point kept at LA2.
     - Rows offset and offset_extremes, the latter now also at ff_hot_low,
       and rate_offset; LA1 times LA2 from the ac bench's stage gains in the
       design notes (6.1 at ff_hot_low, the lowest).
   * - R35
     - ff_hot_low, both rates. The TIA level is about 0.48 V there and a
       tracking current rises about 1.4 times, so LA1's tail would fall from
       about 172 mV to 135 to 140 mV, with a device sized for 4 uA/um that
       needs 0.15 to 0.18 V at 5.5 uA/um and 125 C.
     - serious
     - A wider tail device in la_stage (a common-mode node, so no signal
       bandwidth is lost), and ff_hot_low joins the cold corners in the
       headroom checks.
     - Rows tail_headroom and tail_voltage_la1 at every corner and both rates
       (LA1 is the tightest tail, 50.3 mV over saturation at ff_hot_low).
   * - R36
     - ss_hot and ff_hot_low at rate 1. The buffer held rate_bandwidth only
       because its tail left saturation at 1.08 V; a saturated tail restores
       the current, the gain and LA2's Miller load, and full switching at
       40 uA pp needs a gain of about 10 from LA1 and LA2 against 3.05 at
       ff_hot_low.
     - serious
     - At rate 1 the buffer takes half loads and twice the tail (about
       0.3 V per side), the output is mostly linear and held by a swing
       window, and the gain after the TIA is budgeted stage by stage against
       rate_bandwidth at ss_hot.
     - Rows output_swing, rate_output_swing, tail_headroom, rate_bandwidth
       and rate_eye_height at every corner. output_swing is missed at
       ff_hot_low (signoff/pending).
   * - R37
     - Power-up at ss_cold, 1.08 V. With R between the sources, the ideal
       I = n UT ln(K) / R needs equal currents, which only a loop forces: a
       mirror loop has a zero-current state, and an amplifier is a loop
       whose stability must be shown. Fed open loop from the bench, the cell
       gives I R = n UT ln(K Iref / I), which tracks UT/R only to the power
       ln K / (1 + ln K).
     - serious
     - The bias cell is the bench-fed Widlar source, sized from
       I R = n UT ln(K Iref / I) with K = 8 (about 0.74 as the tracking
       power), with no loop of its own.
     - ``make startup`` (the whole receiver from a 1 us supply ramp at
       ss_cold, 1.08 V), recorded in the design notes; the stage gains of
       the design notes at every corner and crossing.
   * - R38
     - Every hot corner, and the rate 1 buffer at every corner. A tail
       voltage of 100 mV is below the 150 mV of the headroom plan and below
       the three to four UT that a tail needs at 125 C, and tracking
       currents move each tail's current about two times.
     - serious
     - Each tail device is judged by VDS minus its saturation voltage (at
       least 50 mV) from the operating point, with floors of 150 mV for LA2
       and the buffer and 120 mV for LA1, at every corner and both rates.
     - Rows tail_headroom (VDS minus VDSAT of the worst tail),
       tail_voltage_la1, tail_voltage_la2 and tail_voltage_buffer.
   * - R39
     - The supply current is already 4.01 mA at rate 0, typical, and the
       bias cell draws current at tt too, so the plan's 4 mA did not hold.
     - minor
     - The supply current is stated from the run.
     - Rows supply_current and rate_supply_current.
   * - R40
     - ss_cold. A lower loop gain at the cold corners lengthens the offset
       loop's acquisition there rather than shortening it.
     - minor
     - The plan says so, and the 200 us row holds it.
     - Rows dcoc_acquisition and rate_dcoc_acquisition at ss_cold.
