* Coclite CML output buffer
.subckt cml_buffer inp inn outp outn ibn rate vdd vss

* loads
XR1 vdd outn vss rppd w=4u l=10u b=0    $ about 670 Ohm, so 0.5 mA swings about 0.33 V per side and the buffer adds gain outside the offset loop (1.7 at ff, 125 C, 1.08 V)
XR2 vdd outp vss rppd w=4u l=10u b=0

* input pair
XM1 outn inp tail vss sg13_lv_nmos w=48u l=0.2u ng=12    $ 5 uA/um for gain at low current; 9.6 um2 each for the offset, because the offset loop cannot see it
XM2 outp inn tail vss sg13_lv_nmos w=48u l=0.2u ng=12

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=80u l=1u ng=20    $ 20 times the diode for 0.5 mA
XM4 ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=1    $ takes the 25 uA branch from the bias block

.ends cml_buffer
