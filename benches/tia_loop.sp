Coclite TIA loops, Tian probes between out and fb of both TIAs
.include fixture.spice
.include ../ip/coclite_core.spice
XCORE iin out_m fb_m out_r fb_r senp senn la2p la2n ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd 0 coclite_core
.param vm=0 im=0 vr=0 ir=0
Vtest test 0 0
Iph 0 pd dc {iavg}

* offset loop closed
Vsense_p senp la2p 0
Vsense_n senn la2n 0

* probes, voltage source from out to fb and current into out
Vprobe_m fb_m out_m dc 0 ac {vm}
Iprobe_m 0 out_m dc 0 ac {im}
Vprobe_r fb_r out_r dc 0 ac {vr}
Iprobe_r 0 out_r dc 0 ac {ir}

.control
alterparam vm=1
reset
ac dec 40 1meg 100g
let tv = -v(out_m) / v(fb_m)

alterparam vm=0
alterparam im=1
reset
ac dec 40 1meg 100g
let load = -i(vprobe_m)
let ti = (1 - load) / load

alterparam im=0
alterparam vr=1
reset
ac dec 40 1meg 100g
let tv = -v(out_r) / v(fb_r)

alterparam vr=0
alterparam ir=1
reset
ac dec 40 1meg 100g
let load = -i(vprobe_r)
let ti = (1 - load) / load

* Middlebrook's double injection
let loop_main = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let loop_replica = (ac3.tv * ac4.ti - 1) / (ac3.tv + ac4.ti + 2)
wrdata tia_loop.txt loop_main loop_replica
.endc
.end
