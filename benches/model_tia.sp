Coclite model: admittances of the main TIA in place, its ports held at the operating point
.include fixture.spice
.include ../ip/coclite_core.spice
XCORE iin out_m fb_m out_r fb_r senp senn la2p la2n ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd 0 coclite_core
.param v_in=0.55 v_out=0.55 drive_in=0 drive_fb=0 drive_out=0 drive_replica=0 drive_ref=0
Vtest test 0 0
Iph 0 pd dc {iavg}

* The model adds the photodiode itself, so its capacitance is left off here
* and the photocurrent still reaches iin through Rpd.
.param cpd=0

* replica and offset loop closed
Vclose_r fb_r out_r 0
Vsense_p senp la2p 0
Vsense_n senn la2n 0

* main TIA ports
Vhold_in iin 0 dc {v_in} ac {drive_in}
Vhold_fb fb_m 0 dc {v_out} ac {drive_fb}
Vhold_out out_m 0 dc {v_out} ac {drive_out}

* replica stand-in, the same cap_cmim as in tia_pair
Vprobe_replica replica 0 dc 0 ac {drive_in}
XCreplica replica 0 cap_cmim w=18.2u l=18.2u

* replica low-pass to LA1, driven at its input and at ref
Iprobe_replica_out 0 out_r dc 0 ac {drive_replica}
Iprobe_ref 0 xcore.ref dc 0 ac {drive_ref}
