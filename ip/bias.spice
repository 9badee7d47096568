* bias: 50 uA reference split into 25 uA branches, and a current that follows the rppd sheet and the temperature

.subckt bias ibias rate ibp_tia ibn_la1 ibn_la2 ibn_buf ibn_dcoc ibp_dcoc vdd vss

* reference input
* The cascode gates hang on ibias and the bottom gates sit one resistor drop
* below, so the cascode bias needs no loop of its own that could rest at zero.
* 4.9 kOhm puts the bottom drains about 0.25 V up
XRREF ibias gate vss rppd w=1u l=19u b=0
* two units of the 25 uA bottom device
XMN0 n0 gate vss vss sg13_lv_nmos w=40u l=4u ng=8
XMN0C gate ibias n0 vss sg13_lv_nmos w=40u l=1u ng=8

* sinks out of the ibp pins
* bottoms long for matching, cascodes because a lone nmos drifts 5 to 10% over the pin range
XMN1 n1 gate vss vss sg13_lv_nmos w=20u l=4u ng=4
XMN1C ibp_tia ibias n1 vss sg13_lv_nmos w=20u l=1u ng=4
XMN2 n2 gate vss vss sg13_lv_nmos w=20u l=4u ng=4
XMN2C ibp_dcoc ibias n2 vss sg13_lv_nmos w=20u l=1u ng=4

* pmos reference branch
XMN3 n3 gate vss vss sg13_lv_nmos w=20u l=4u ng=4
XMN3C pref ibias n3 vss sg13_lv_nmos w=20u l=1u ng=4
* long and wide, so the output drifts under 1% from 0.38 to 0.87 V across it
XMP0 pref pref vdd vdd sg13_lv_pmos w=64u l=4u ng=8

* offset loop source
XMP4 ibn_dcoc pref vdd vdd sg13_lv_pmos w=64u l=4u ng=8

* tracking source
* A Widlar source fed from the bench: XMWA takes 25 uA, XMWB is K = 8 times wider
* with XRW in its source, so I R = n UT ln(K Iref / I). With n about 1.44 (XMWA in
* moderate inversion) and R about 9.6 kOhm it settles at 11.2 uA and 107 mV at tt,
* where ln(K Iref / I) = 2.9, so I follows UT/R to about the power 2.9 / 3.9 = 0.74.
* It has no loop and no zero-current state of its own, and it starts with ibias.
XMPW wref pref vdd vdd sg13_lv_pmos w=64u l=4u ng=8
XMWA wref wref vss vss sg13_lv_nmos w=40u l=1u ng=4
XMWB ptrack wref wsrc vss sg13_lv_nmos w=320u l=1u ng=32
XRW wsrc vss vss rppd w=2u l=74u b=0    $ the loads' width, so it follows their sheet
XMPT ptrack ptrack vdd vdd sg13_lv_pmos w=32u l=4u ng=4    $ four 8 um fingers, 2.8 uA each at tt, 2.1 to 3.7 uA over the corners

* tracking sources into the ibn pins
* LA1 takes 16.9 uA at tt and 22.4 uA at ff_hot_low, the most its tail allows there.
* The buffer tracks too. With a fixed current its gain fell short at ff_hot_low,
* where it does not switch fully, and its swing followed the sheet up to the top of
* its window at the cold, slow-passive crossing.
XMPL1 ibn_la1 ptrack vdd vdd sg13_lv_pmos w=48u l=4u ng=6
XMPL2 ibn_la2 ptrack vdd vdd sg13_lv_pmos w=64u l=4u ng=8
XMPB0 ibn_buf ptrack vdd vdd sg13_lv_pmos w=80u l=4u ng=10

* rate inverter
XMIN rate_b rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP rate_b rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rate 1 branches, LA2 doubled and the buffer at 2.5 times
* LA1 keeps its current at both rates, so its tail keeps its headroom.
XMPL2R source_la2 ptrack vdd vdd sg13_lv_pmos w=64u l=4u ng=8
XMSL2 ibn_la2 rate_b source_la2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPB source_buf ptrack vdd vdd sg13_lv_pmos w=120u l=4u ng=15
XMSB ibn_buf rate_b source_buf vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends bias
