* Coclite CML output buffer
.subckt cml_buffer inp inn outp outn ibn vdd vss

* loads
XR1 vdd outn vss rppd w=4u l=4u b=0    $ about 275 Ohm, so 1.1 mA swings about 0.3 V per side; 16 um2 keeps load mismatch below 1 mV at the input
XR2 vdd outp vss rppd w=4u l=4u b=0

* input pair
XM1 outn inp tail vss sg13_lv_nmos w=32u l=0.2u ng=8    $ 6.4 um2 each keeps the offset sigma under 3.4 mV, because the offset loop cannot see it
XM2 outp inn tail vss sg13_lv_nmos w=32u l=0.2u ng=8

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=176u l=1u ng=44    $ 44 times the diode for 1.1 mA
XM4 ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=1    $ takes the 25 uA branch from the bias block

.ends cml_buffer
