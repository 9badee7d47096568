* Common-source TIA with a trimmed rppd feedback array

.subckt tia in out fb trim0 trim1 trim2 trim3 trim4 rate pbias vdd vss

* amplifier
XMN out in vss vss sg13_lv_nmos w=48u l=0.16u ng=12  ; 1.7 mA and 11.7 mS at ss hot, short L for less gate per gm
XMP out pbias vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24  ; VDSsat about 0.23 V for the 0.39 V left at ss cold, long L for output resistance

* No feedback capacitor is placed. The input pole (photodiode and own input capacitance
* through Rf plus the output resistance) dominates the loop, so the phase margin is near
* 80 deg without one, and a cap_cmim here only cost bandwidth.

* base resistor and units
* Base and units sit about 3% above Rf A/(1+A) = 4.0 kOhm because the stage's own
* output resistance lowers the transimpedance further. This centres code 16 at tt.
XRB fb in vss rppd w=1u l=19.77u b=0  ; 5.15 kOhm, code 0

* bit inverters
* An inverter this strong holds its switch's gate still at the signal frequencies. A
* minimum one let the gates of the PMOS switches follow in and added 46 nA at rate 1.
XMIN0 trim0_b trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIP0 trim0_b trim0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMIN1 trim1_b trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIP1 trim1_b trim1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMIN2 trim2_b trim2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIP2 trim2_b trim2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMIN3 trim3_b trim3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIP3 trim3_b trim3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMIN4 trim4_b trim4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIP4 trim4_b trim4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* branch 0, 16 units
XSN0 in trim0 branch0_0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; carries the branch at ff cold, scaled with branch conductance
XSP0 in trim0_b branch0_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; carries the branch alone at ss cold, below 1/22 of it there
XR0_0 branch0_0 branch0_1 vss rppd w=0.5u l=55.7u b=0  ; 28.4 kOhm unit, 0.5u wide to keep the off branches light
XR0_1 branch0_1 branch0_2 vss rppd w=0.5u l=55.7u b=0
XR0_2 branch0_2 branch0_3 vss rppd w=0.5u l=55.7u b=0
XR0_3 branch0_3 branch0_4 vss rppd w=0.5u l=55.7u b=0
XR0_4 branch0_4 branch0_5 vss rppd w=0.5u l=55.7u b=0
XR0_5 branch0_5 branch0_6 vss rppd w=0.5u l=55.7u b=0
XR0_6 branch0_6 branch0_7 vss rppd w=0.5u l=55.7u b=0
XR0_7 branch0_7 branch0_8 vss rppd w=0.5u l=55.7u b=0
XR0_8 branch0_8 branch0_9 vss rppd w=0.5u l=55.7u b=0
XR0_9 branch0_9 branch0_10 vss rppd w=0.5u l=55.7u b=0
XR0_10 branch0_10 branch0_11 vss rppd w=0.5u l=55.7u b=0
XR0_11 branch0_11 branch0_12 vss rppd w=0.5u l=55.7u b=0
XR0_12 branch0_12 branch0_13 vss rppd w=0.5u l=55.7u b=0
XR0_13 branch0_13 branch0_14 vss rppd w=0.5u l=55.7u b=0
XR0_14 branch0_14 branch0_15 vss rppd w=0.5u l=55.7u b=0
XR0_15 branch0_15 fb vss rppd w=0.5u l=55.7u b=0

* branch 1, 8 units
XSN1 in trim1 branch1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; carries the branch at ff cold, scaled with branch conductance
XSP1 in trim1_b branch1_0 vdd sg13_lv_pmos w=3.5u l=0.13u ng=1  ; carries the branch alone at ss cold, below 1/22 of it there
XR1_0 branch1_0 branch1_1 vss rppd w=0.5u l=55.7u b=0  ; 28.4 kOhm unit, 0.5u wide to keep the off branches light
XR1_1 branch1_1 branch1_2 vss rppd w=0.5u l=55.7u b=0
XR1_2 branch1_2 branch1_3 vss rppd w=0.5u l=55.7u b=0
XR1_3 branch1_3 branch1_4 vss rppd w=0.5u l=55.7u b=0
XR1_4 branch1_4 branch1_5 vss rppd w=0.5u l=55.7u b=0
XR1_5 branch1_5 branch1_6 vss rppd w=0.5u l=55.7u b=0
XR1_6 branch1_6 branch1_7 vss rppd w=0.5u l=55.7u b=0
XR1_7 branch1_7 fb vss rppd w=0.5u l=55.7u b=0

* branch 2, 4 units
XSN2 in trim2 branch2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; carries the branch at ff cold, scaled with branch conductance
XSP2 in trim2_b branch2_0 vdd sg13_lv_pmos w=7u l=0.13u ng=2  ; carries the branch alone at ss cold, below 1/22 of it there
XR2_0 branch2_0 branch2_1 vss rppd w=0.5u l=55.7u b=0  ; 28.4 kOhm unit, 0.5u wide to keep the off branches light
XR2_1 branch2_1 branch2_2 vss rppd w=0.5u l=55.7u b=0
XR2_2 branch2_2 branch2_3 vss rppd w=0.5u l=55.7u b=0
XR2_3 branch2_3 fb vss rppd w=0.5u l=55.7u b=0

* branch 3, 2 units
XSN3 in trim3 branch3_0 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; carries the branch at ff cold, scaled with branch conductance
XSP3 in trim3_b branch3_0 vdd sg13_lv_pmos w=14u l=0.13u ng=4  ; carries the branch alone at ss cold, below 1/22 of it there
XR3_0 branch3_0 branch3_1 vss rppd w=0.5u l=55.7u b=0  ; 28.4 kOhm unit, 0.5u wide to keep the off branches light
XR3_1 branch3_1 fb vss rppd w=0.5u l=55.7u b=0

* branch 4, 1 unit
XSN4 in trim4 branch4_0 vss sg13_lv_nmos w=4u l=0.13u ng=1  ; carries the branch at ff cold, scaled with branch conductance
XSP4 in trim4_b branch4_0 vdd sg13_lv_pmos w=28u l=0.13u ng=8  ; carries the branch alone at ss cold, below 1/22 of it there
XR4_0 branch4_0 fb vss rppd w=0.5u l=55.7u b=0  ; 28.4 kOhm unit, 0.5u wide to keep the off branches light

* rate inverter
* Strong for the same reason as the bit inverters. rate_b holds the gate of the 48u
* PMOS, and a minimum inverter let it follow the signal and added 45 nA at rate 1.
XMINR rate_b rate vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMIPR rate_b rate vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* rate branch, a resistor on in and a gate at the fb end
* At rate 0 the node between them follows in, which hardly moves, so the branch's body
* no longer loads out (the 22 array units it replaces put about 120 fF there). The PMOS
* carries the branch alone at ss cold, so the rate 1 transimpedance spreads with it.
XRR in rate_0 vss rppd w=1.3u l=10.1u b=0  ; 2.05 kOhm, one short bar
XSNR fb rate rate_0 vss sg13_lv_nmos w=6u l=0.13u ng=3
XSPR fb rate_b rate_0 vdd sg13_lv_pmos w=48u l=0.13u ng=16  ; a second gate at the other end needs 1.5 times this for the rate 1 window

.ends tia
