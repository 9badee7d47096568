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
XM4 ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=1    $ takes 25 uA from the bias block, 100 uA at rate 1

* rate inverter
XMIN rate_b rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ minimum, static gate only
XMIP rate_b rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rate 1 loads
* Each branch brings its load to 0.72 of rate 0. At rate 1 and 1.08 V the tail
* leaves saturation, so the buffer takes 1.3 to 1.4 mA at ss against 1.7 to 2.0 mA
* at tt and ff. We keep it that way because the lower current at ss is what holds
* the rate 1 bandwidth at ss, 125 C.
XS3 switch_n rate_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XR3 switch_n outn vss rppd w=2u l=12u b=0
XS4 switch_p rate_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XR4 switch_p outp vss rppd w=2u l=12u b=0

.ends cml_buffer
