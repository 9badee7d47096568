* Coclite limiting stage, used as LA1 and LA2
.subckt la_stage inp inn outp outn ibn rate vdd vss

* loads
XR1 vdd outn vss rppd w=2u l=10u b=0    $ about 1.33 kOhm, a 0.24 V drop for gain; more gain here would cut the offset-loop margin at ff, -40 C, 1.32 V
XR2 vdd outp vss rppd w=2u l=10u b=0

* input pair
XM1 outn inp tail vss sg13_lv_nmos w=40u l=0.25u ng=10    $ 0.25 um has a lower threshold than 0.2 um here, so LA1's tail keeps about 136 mV at ss, -40 C; wider costs LA1 bandwidth into LA2
XM2 outp inn tail vss sg13_lv_nmos w=40u l=0.25u ng=10

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=128u l=1u ng=16    $ 16 times the diode for 0.5 mA; 4 uA/um keeps it saturated with 0.13 V across it
XM4 ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=1    $ takes its branch from the bias block (31.25 uA, and 62.5 uA for LA2 at rate 1)

* rate inverter
XMIN rate_b rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ minimum, static gate only
XMIP rate_b rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rate 1 loads
* The switch sits at the vdd end, so at rate 0 its drain capacitance reaches the
* output only through the rppd. Together they bring each load to about 0.47 of rate 0.
XS3 switch_n rate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XR3 switch_n outn vss rppd w=1u l=3u b=0
XS4 switch_p rate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XR4 switch_p outp vss rppd w=1u l=3u b=0

.ends la_stage
