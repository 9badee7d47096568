* Coclite limiting stage, used as LA1 and LA2
.subckt la_stage inp inn outp outn ibn rate vdd vss

* loads
XR1 vdd outn vss rppd w=2u l=10u b=0    $ about 1.33 kOhm, a 0.24 V drop for gain; more gain here would cut the offset-loop margin at ff, -40 C, 1.32 V
XR2 vdd outp vss rppd w=2u l=10u b=0

* input pair
XM1 outn inp tail vss sg13_lv_nmos w=40u l=0.25u ng=10    $ 0.25 um has a lower threshold than 0.2 um here, so LA1's tail keeps about 150 mV at ss, -40 C; wider costs LA1 bandwidth into LA2
XM2 outp inn tail vss sg13_lv_nmos w=40u l=0.25u ng=10

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=128u l=1u ng=16    $ 16 times the diode for 0.4 mA; 3 uA/um keeps it saturated with 0.15 V across it
XM4 ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=1    $ takes the 25 uA branch from the bias block

.ends la_stage
