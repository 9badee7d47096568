* Coclite CML output buffer
.subckt cml_buffer inp inn outp outn ibn rate vdd vss

* loads
XR1 vdd outn vss rppd w=4u l=9u b=0    $ about 600 Ohm, so the rate 0 tail switches 0.26 to 0.41 V per side over the corners
XR2 vdd outp vss rppd w=4u l=9u b=0

* input pair
* In an isolated p-well tied to the tail, for the same 30 mV as LA1: at rate 1 and
* ss_hot the tail would otherwise fall out of saturation.
XM1 outn inp tail tail sg13_lv_nmos w=48u l=0.2u ng=12    $ 9.6 um2 each for the offset, because the offset loop cannot see it
XM2 outp inn tail tail sg13_lv_nmos w=48u l=0.2u ng=12
XISO tail vdd vss isolbox w=20u l=16u

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=1280u l=1u ng=160    $ 20 times the diode, wide for its 0.9 to 1.9 mA at rate 1 at 0.23 V
XM4 ibn ibn vss vss sg13_lv_nmos w=67.2u l=1u ng=8    $ 5% over a twentieth of the tail, which sits at a lower VDS; 21 to 43 uA in at rate 0, 47 to 93 uA at rate 1

* rate inverter
XMIN rate_b rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ minimum, static gate only
XMIP rate_b rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rate 1 loads
* Each branch brings its load to about 0.7 of rate 0, which keeps the rate 1 swing
* under 450 mV per side at ff, -40 C, 1.32 V with slow passives. With about 2.2
* times the tail the output is mostly linear at rate 1.
XS3 switch_n rate_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XR3 switch_n outn vss rppd w=4u l=18u b=0  $ 1.19 kOhm, wide for matching
XS4 switch_p rate_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XR4 switch_p outp vss rppd w=4u l=18u b=0

.ends cml_buffer
