* Coclite limiting stage, used as LA1 and LA2
.subckt la_stage inp inn outp outn ibn vdd vss

* loads
XR1 vdd outn vss rppd w=2u l=10u b=0    $ about 1.35 kOhm, so 0.2 mA per side drops about 0.27 V for gain; the next tail keeps 150 mV
XR2 vdd outp vss rppd w=2u l=10u b=0

* input pair
XM1 outn inp tail vss sg13_lv_nmos w=40u l=0.2u ng=10    $ 5 uA/um for gm/Id near 16; 0.2 um lowers VGS for the LA1 tail at ff, -40 C; wider costs LA1 bandwidth into LA2
XM2 outp inn tail vss sg13_lv_nmos w=40u l=0.2u ng=10

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=128u l=1u ng=16    $ 16 times the diode for 0.4 mA; 3 uA/um keeps it saturated with 0.15 V across it
XM4 ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=1    $ takes the 25 uA branch from the bias block

.ends la_stage
