* dcoc: offset-cancellation integrator and degenerated sink on iin

.subckt dcoc senp senn sink test ibn ibp vdd vss

* sense low-pass
* 40 kOhm and 1 pF per side put the pole near 3 MHz, over ten times the fastest crossover
XRLP senp senpf vss rppd w=0.5u l=77u b=0
XRLN senn sennf vss rppd w=0.5u l=77u b=0
XCLP senpf vss cap_cmim w=26u l=26u
XCLN sennf vss cap_cmim w=26u l=26u

* tail bias
* diode wide enough to sit below 0.45 V at 25 uA
XMNB ibn ibn vss vss sg13_lv_nmos w=16u l=2u ng=4
* about 0.8 uA, which sets the slew
XMT tail ibn vss vss sg13_lv_nmos w=0.5u l=2u

* input pair
* 80 um2 each for 0.6 mV sigma; long enough to keep VGS up so the pair stays saturated under its pmos diodes
XM1 d1 senpf source1 vss sg13_lv_nmos w=8u l=10u
XM2 d2 sennf source2 vss sg13_lv_nmos w=8u l=10u

* pair degeneration
* About 83 kOhm roughly halves the small-signal transconductance and so the crossover,
* while the OTA's own mirror poles and its slew stay where they were. This holds the
* margin at ff, -40 C, 1.32 V with slow passives once the limiting gain is raised.
XRD1 source1 tail vss rppd w=0.5u l=160u b=0
XRD2 source2 tail vss rppd w=0.5u l=160u b=0

* pmos loads
* wide, in weak inversion, so VSG stays low at ss and -40 C
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMP2 d2 d2 vdd vdd sg13_lv_pmos w=32u l=2u ng=8

* pmos output mirrors
* Both sides are self-cascodes with the same ratio, so the ratio (about 0.5)
* cancels between them and only raises the output resistance.
XMP3 p3 d1 vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMP3C vint d1 p3 vdd sg13_lv_pmos w=16u l=1u ng=4
XMP4 p4 d2 vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMP4C d4 d2 p4 vdd sg13_lv_pmos w=16u l=1u ng=4

* nmos output mirror
* A lone nmos here loses 10 to 25% of its current between 0.3 and 0.9 V of
* drain, so each side is a self-cascode with both gates on d4.
* bottoms long for matching, tops wide so the bottoms need under 0.2 V
XMN5 n5 d4 vss vss sg13_lv_nmos w=2u l=16u
XMN5C d4 d4 n5 vss sg13_lv_nmos w=48u l=4u ng=8
XMN6 n6 d4 vss vss sg13_lv_nmos w=2u l=16u
XMN6C vint d4 n6 vss sg13_lv_nmos w=48u l=4u ng=8

* integrator
* 29 pF with the degenerated pair puts the loop crossover at 70 to 110 kHz at tt
XCI1 vint vss cap_cmim w=70u l=70u
XCI2 vint vss cap_cmim w=70u l=70u
XCI3 vint vss cap_cmim w=70u l=70u
XCI4 vint vss cap_cmim w=70u l=70u

* test switch
* narrow and long, because its leakage at 125 C loads the integrator
XMTS vint test vss vss sg13_lv_nmos w=0.3u l=4u

* degenerated sink
* short channel for a higher threshold, so 0.05 V at the gate leaves 0.3 uA at ff and 125 C
XMSK sink vint ns vss sg13_lv_nmos w=12u l=0.15u ng=4
* 3.4 kOhm: 0.25 V at 65 uA, gm within 1.1 to 2.4 times from 5 to 55 uA
XRS ns vss vss rppd w=1u l=13u b=0

* pedestal
* 25:4 mirror from the ibp branch; short so the source saturates with 0.33 V across it
XMPB ibp ibp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMPED sink ibp vdd vdd sg13_lv_pmos w=3.2u l=1u

.ends dcoc
