Coclite offset loop: return ratio, low corner and acquisition
.include fixture.spice
.include ../ip/coclite_core.spice
XCORE iin out_m fb_m out_r fb_r senp senn la2p la2n ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd 0 coclite_core
.param vinj=0 iph_ac=0 test_start=0 high_start=0 release=2u
.csparam release_s={release}
Iph 0 pd dc {iavg} ac {iph_ac}
Vtest test 0 PWL(0 {vdd*test_start} {release} {vdd*test_start} {release+1n} 0)

* TIA loops closed
Vclose_m fb_m out_m 0
Vclose_r fb_r out_r 0

* loop broken at the sense inputs, differential injection
Vinject_p senp la2p dc 0 ac {vinj/2}
Vinject_n la2n senn dc 0 ac {vinj/2}

* integrator start for the acquisition from the top
.ic v(xcore.xdcoc.vint)={high_start*(vdd-0.05)}

.control
op
let vint_settled = v(xcore.xdcoc.vint)
echo "vint_settled = $&vint_settled"
echo "release_s = $&release_s"

alterparam vinj=1
reset
ac dec 20 1 1g
let return_ratio = -(v(la2p) - v(la2n)) / (v(senp) - v(senn))
wrdata dcoc_return.txt return_ratio

alterparam vinj=0
alterparam iph_ac=1
reset
ac dec 20 100 1g
let chain = v(outp) - v(outn)
wrdata dcoc_chain.txt chain

alterparam iph_ac=0
alterparam test_start=1
reset
tran 200n 250u
wrdata dcoc_acquire_test.txt v(xcore.xdcoc.vint)

alterparam test_start=0
alterparam high_start=1
reset
tran 200n 250u
wrdata dcoc_acquire_high.txt v(xcore.xdcoc.vint)
.endc
.end
