* Main and replica TIA with their shared bias and test access

.subckt tia_pair iin out_m fb_m out_r fb_r ref trim0 trim1 trim2 trim3 trim4 test rate atestp atestn ibp vdd vss

* load bias
* out_m moves the shared load bias through the main load's Cgd, and the filtered replica
* cannot cancel that on LA1, so pbias is held by 9 pF of cap_cmim. A thin-oxide gate
* capacitor of the same value leaks at 125 C and its gate current noise showed at rate 1.
XMD ibp ibp vdd vdd sg13_lv_pmos w=3.33u l=0.5u ng=1  ; 25 uA, 1/72 of each load
XCB ibp vdd cap_cmim w=25.8u l=25.8u  ; 1 pF each
XCB0 ibp vdd cap_cmim w=25.8u l=25.8u
XCB1 ibp vdd cap_cmim w=25.8u l=25.8u
XCB2 ibp vdd cap_cmim w=25.8u l=25.8u
XCB3 ibp vdd cap_cmim w=25.8u l=25.8u
XCB4 ibp vdd cap_cmim w=25.8u l=25.8u
XCB5 ibp vdd cap_cmim w=25.8u l=25.8u
XCB6 ibp vdd cap_cmim w=25.8u l=25.8u
XCB7 ibp vdd cap_cmim w=25.8u l=25.8u

* main and replica
XMAIN iin out_m fb_m trim0 trim1 trim2 trim3 trim4 rate ibp vdd vss tia
XREPLICA in_r out_r fb_r trim0 trim1 trim2 trim3 trim4 rate ibp vdd vss tia
XCR in_r vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, stands in for the photodiode

* replica low-pass to LA1, three array units
XRF0 out_r low_1 vss rppd w=0.5u l=55.7u b=0  ; 85.2 kOhm in all
XRF1 low_1 low_2 vss rppd w=0.5u l=55.7u b=0
XRF2 low_2 ref vss rppd w=0.5u l=55.7u b=0
XCF0 ref vss cap_cmim w=25.8u l=25.8u  ; 2 pF in two, 0.93 MHz, kT/C above the corner about 32 uV
XCF1 ref vss cap_cmim w=25.8u l=25.8u

* test access
XMTN test_b test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum, static gates only
XMTP test_b test vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XTNM out_m test atestp vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small, the voltmeter draws almost nothing
XTPM out_m test_b atestp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTNR out_r test atestn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTPR out_r test_b atestn vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends tia_pair
