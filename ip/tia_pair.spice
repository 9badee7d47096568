* Main and replica TIA with their shared bias and test access

.subckt tia_pair iin out_m fb_m out_r fb_r ref trim0 trim1 trim2 trim3 trim4 test rate atestp atestn ibp vdd vss

* load bias
XMD ibp ibp vdd vdd sg13_lv_pmos w=3.33u l=0.5u ng=1  ; 25 uA, 1/48 of each load
XCB ibp vdd cap_cmim w=25.8u l=25.8u  ; 1 pF, keeps out_m from moving both loads through pbias
XCG vdd ibp vdd vdd sg13_lv_pmos w=640u l=2u ng=64  ; about 14 pF of gate, 2u long so the channel still follows at 1 GHz

* The replica no longer reaches LA1 above 1 MHz, so out_m moving pbias through the load's
* Cgd is no longer cancelled and cost 10% of the chain bandwidth. The gate capacitor
* above holds pbias instead.

* main and replica
XMAIN iin out_m fb_m trim0 trim1 trim2 trim3 trim4 rate ibp vdd vss tia
XREPLICA in_r out_r fb_r trim0 trim1 trim2 trim3 trim4 rate ibp vdd vss tia
XCR in_r vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, stands in for the photodiode

* replica low-pass to LA1, three array units
XRF0 out_r low_1 vss rppd w=0.5u l=55.7u b=0  ; 85.2 kOhm in all
XRF1 low_1 low_2 vss rppd w=0.5u l=55.7u b=0
XRF2 low_2 ref vss rppd w=0.5u l=55.7u b=0
XCF ref vss cap_cmim w=36.5u l=36.5u  ; 2 pF, 0.93 MHz, kT/C above the corner about 32 uV

* test access
XMTN test_b test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum, static gates only
XMTP test_b test vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XTNM out_m test atestp vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small, the voltmeter draws almost nothing
XTPM out_m test_b atestp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTNR out_r test atestn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTPR out_r test_b atestn vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends tia_pair
