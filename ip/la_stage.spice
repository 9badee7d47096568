* Coclite limiting stage, used as LA1 and LA2
* tail and body are ports: LA1 ties its pair's well to its tail, LA2 ties it to vss.
.subckt la_stage inp inn outp outn tail body ibn rate vdd vss

* loads
XR1 vdd outn vss rppd w=2u l=8.5u b=0    $ about 1.13 kOhm, set by the rate 0 bandwidth at ss_hot
XR2 vdd outp vss rppd w=2u l=8.5u b=0

* input pair
* The pair sits in an isolated p-well. In LA1 the well is tied to the tail, which takes
* the body effect off its threshold (about 30 mV): LA1's tail needs that at ff_hot_low,
* where the TIA level is 0.48 V and the tail device needs 0.16 V to saturate.
* In LA2 the well goes to vss, because the higher threshold keeps LA2's own drains saturated.
XM1 outn inp tail body sg13_lv_nmos w=48u l=0.2u ng=12    $ 0.2 um for gain-bandwidth into the next stage's input
XM2 outp inn tail body sg13_lv_nmos w=48u l=0.2u ng=12
XISO body vdd vss isolbox w=20u l=16u

* tail and bias diode
XM3 tail ibn vss vss sg13_lv_nmos w=512u l=1u ng=64    $ 16 times the diode; wide, so it saturates at 0.16 V when hot
XM4 ibn ibn vss vss sg13_lv_nmos w=32u l=1u ng=4

* rate inverter
XMIN rate_b rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ minimum, static gate only
XMIP rate_b rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rate 1 loads
* The switch sits at the vdd end, so at rate 0 its drain capacitance reaches the
* output only through the rppd. Together they bring each load to about 0.55 of rate 0.
XS3 switch_n rate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XR3 switch_n outn vss rppd w=1u l=5.2u b=0
XS4 switch_p rate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XR4 switch_p outp vss rppd w=1u l=5.2u b=0

.ends la_stage
