* bias: 50 uA reference split into 25 uA and 31.25 uA branches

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

* sources into the ibn pins
* 31.25 uA for the limiting stages, for gain at ff, 125 C, 1.08 V. LA1's tail still
* keeps 136 mV at ss, -40 C.
XMP1 ibn_la1 pref vdd vdd sg13_lv_pmos w=80u l=4u ng=10
XMP2 ibn_la2 pref vdd vdd sg13_lv_pmos w=80u l=4u ng=10
XMP3 ibn_buf pref vdd vdd sg13_lv_pmos w=64u l=4u ng=8
XMP4 ibn_dcoc pref vdd vdd sg13_lv_pmos w=64u l=4u ng=8

* rate inverter
XMIN rate_b rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP rate_b rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rate 1 branches, LA2 doubled and the buffer at four times
* LA1 keeps its current at both rates, so its tail keeps its headroom at the cold corners.
XMP5 source_la2 pref vdd vdd sg13_lv_pmos w=80u l=4u ng=10
XMS5 ibn_la2 rate_b source_la2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP6 source_buf pref vdd vdd sg13_lv_pmos w=192u l=4u ng=24
XMS6 ibn_buf rate_b source_buf vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends bias
