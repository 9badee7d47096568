Porting note
============

Coclite starts from the resistive-feedback front end of *Design of Front-End
Amplifier for Optical Receiver in 0.5 Micrometer CMOS Technology* (Q. Yang,
University of Hawaii, 2005). That design runs from 5 V in a 0.5 um process.
Its ideas carry over to SG13G2 at 1.2 V, but most of its circuits do not. The
table lists each change and the reason for it.

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - Reference design
     - Coclite
     - Reason
   * - Differential TIA pair driven from both ends, diode-connected PMOS
       loads, gain A = gm3/gm4 set by a mobility and W/L ratio (sections
       3.3.1 and 3.3.2, Table 3.2)
     - Single-ended NMOS common-source TIA with a PMOS current-source load,
       plus an identical replica TIA whose input is held by a 0.5 pF
       cap_cmim
     - A diode load costs a full VSG of headroom, which 1.08 V does not
       leave. A current-source load sets A by gm times the output
       resistance, so A can be placed in the window that cancels the rppd
       temperature drift. The photodiode is single-ended, so the replica
       gives the pseudo-differential reference.
   * - Fixed feedback resistor of 4.53 kOhm for 4 kOhm of transimpedance
       (Table 3.2, section 3.3.2); the measured part gave 3 kOhm against
       4 kOhm simulated (Table 4.9)
     - Segmented rppd array, a 5.15 kOhm base and five binary branches of
       16, 8, 4, 2 and 1 units of 28.4 kOhm, set by trim0 to trim4, with
       transmission-gate switches at the input end of each branch and a
       production trim at 27 C and 1.2 V
     - The rppd sheet resistance spreads by about +-10% and the specification
       holds the transimpedance to 5%, so a trim is needed. The reference's
       own 25% gap between simulation and test shows the same problem.
   * - No capacitor in the TIA (section 3.3, the process had none)
     - No capacitor across the feedback array either
     - The second reference, *Design Transfer impedance amplifier circuit
       with low power consumption and high bandwidth for Optical
       communication applications* (Naderbeigi, Soltani and Chaharmahali,
       2016), sections 2 to 5, places one, and the plan expected the loop
       to peak without it. In simulation the input pole (photodiode and
       input device through the array) dominates instead, so the loop has
       73 to 81 deg of margin bare on the schematic (signoff runs before
       the pair was drawn, commit not recorded; 65.0 to 74.9 deg with the
       extracted pair in the clean-clone CI run of f48b39b), and a 20 fF
       cap_cmim only overdamped it (93 deg, TIA block testbench on the
       schematic) and cost bandwidth.
   * - Limiting stages with diode loads and a gain of 2 each (section 3.4,
       equation 3.6, Table 3.3)
     - Two resistive-load (rppd, 1.35 kOhm) NMOS differential stages with a
       gain of about 3 each in the chain at tt and 2.5 at the fast, hot
       corner (schematic runs outside CI, design notes)
     - Diode loads lose a VSG of headroom and tie the gain to mobility. rppd
       loads drop about 0.25 V, which keeps the next tail in saturation at
       1.08 V. The gain of 3.5 that the plan asked for costs too much
       bandwidth at this current, and more gain in the offset loop's path
       would cost that loop its margin at the cold corner.
   * - Single-ended rail-to-rail buffer with 4.2 V of swing for a DMUX
       (sections 3.4 and 4.5, Table 4.9)
     - Differential CML buffer, 0.5 mA into 666 Ohm rppd loads, about
       330 mV per side into 100 fF, with a gain of 1.7 at the fast, hot
       corner (schematic runs outside CI, design notes)
     - The load is a CDR input on the same chip, which wants a small
       differential swing. A rail-to-rail stage at 500 Mb/s would cost
       current and add supply noise. The buffer sits after the offset
       loop's sense point, so its gain raises the eye at the fast, hot
       corner without entering that loop.
   * - No offset control; DC coupling from the TIA to the limiter
     - Offset-cancellation loop: low-pass on the LA2 outputs, OTA with a
       mirrored output, integrator on cap_cmim, degenerated NMOS sink at the
       input and a 4 uA pedestal
     - The pseudo-differential input carries the whole average photocurrent
       (up to 55 uA with ambient light) as offset. The loop removes it ahead
       of the limiter.
   * - Bias from one on-chip resistor into each mirror (R1, Tables 3.2 and
       3.3)
     - One 50 uA reference from the bench, mirrored into 25 uA branches
     - A resistor reference drifts with the rppd corner. A bench current
       keeps every block's current at its design value.
   * - Gate lengths of 0.6 um throughout
     - Lengths chosen per device, 0.13 um in the switches, 0.16 um in the
       TIA input device, 0.2 um in the limiting stages and the buffer,
       0.5 um in the TIA load and 1 um in the mirrors
     - The signal path needs the speed of the short devices. The TIA input
       device at 0.16 um gives the most transconductance for its gate
       capacitance, and its threshold there is higher than at 0.2 um
       (0.40 against 0.36 V at ss_hot, from the operating point of the ac
       bench on the schematic at commits 7aedd5b and bdb9769), which lifts
       the TIA level and with it LA1's tail. The mirrors use long devices for matching and output
       resistance.
