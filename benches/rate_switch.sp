Coclite rate toggle at DC input, 0 to 1 and back, loop closed
.include ../ip/coclite_core.spice
.include ../ip/coclite_rx.spice
.include fixture.spice
.param first=0 second=1 rise=1u fall=22u edge=100p
.csparam rise_s={rise}
.csparam fall_s={fall}
Vtest test 0 0
Iph 0 pd dc {iavg} ac 1
.option method=gear reltol=1e-4

* The fixture's Vrate stays on its own node. The pin here is driven through
* 100 Ohm by a source with 100 ps edges, and t = 0 sets the operating point.
Vtoggle toggle 0 PWL(0 {vdd*first} {rise} {vdd*first} {rise+edge} {vdd*second}
+ {fall} {vdd*second} {fall+edge} {vdd*first})
Rtoggle toggle rate_pin 100
XDUT iin ibias trim0 trim1 trim2 trim3 trim4 test rate_pin atestp atestn outp outn vdd 0 coclite_rx

.control
save xdut.la2p xdut.la2n xdut.xcore.xdcoc.vint xdut.xcore.xdcoc.ns outp outn
echo "rise_s = $&rise_s"
echo "fall_s = $&fall_s"

* settled at rate 0, then at rate 1
op
let la2_settled_0 = v(xdut.la2p) - v(xdut.la2n)
let vint_settled_0 = v(xdut.xcore.xdcoc.vint)
let sink_source_0 = v(xdut.xcore.xdcoc.ns)
let sink_gm_0 = @n.xdut.xcore.xdcoc.xmsk.nsg13_lv_nmos[gm]
let sink_gmb_0 = @n.xdut.xcore.xdcoc.xmsk.nsg13_lv_nmos[gmb]
let sink_ids_0 = @n.xdut.xcore.xdcoc.xmsk.nsg13_lv_nmos[ids]
echo "la2_settled_0 = $&la2_settled_0"
echo "vint_settled_0 = $&vint_settled_0"
echo "sink_source_0 = $&sink_source_0"
echo "sink_gm_0 = $&sink_gm_0"
echo "sink_gmb_0 = $&sink_gmb_0"
echo "sink_ids_0 = $&sink_ids_0"
ac lin 1 50meg 50meg
let la2_gain_0 = mag(v(xdut.la2p) - v(xdut.la2n))
echo "la2_gain_0 = $&la2_gain_0"

alterparam first=1
reset
op
let la2_settled_1 = v(xdut.la2p) - v(xdut.la2n)
let vint_settled_1 = v(xdut.xcore.xdcoc.vint)
let sink_source_1 = v(xdut.xcore.xdcoc.ns)
let sink_gm_1 = @n.xdut.xcore.xdcoc.xmsk.nsg13_lv_nmos[gm]
let sink_gmb_1 = @n.xdut.xcore.xdcoc.xmsk.nsg13_lv_nmos[gmb]
let sink_ids_1 = @n.xdut.xcore.xdcoc.xmsk.nsg13_lv_nmos[ids]
echo "la2_settled_1 = $&la2_settled_1"
echo "vint_settled_1 = $&vint_settled_1"
echo "sink_source_1 = $&sink_source_1"
echo "sink_gm_1 = $&sink_gm_1"
echo "sink_gmb_1 = $&sink_gmb_1"
echo "sink_ids_1 = $&sink_ids_1"
ac lin 1 50meg 50meg
let la2_gain_1 = mag(v(xdut.la2p) - v(xdut.la2n))
echo "la2_gain_1 = $&la2_gain_1"

* both toggles, coarse steps
alterparam first=0
reset
tran 20n 42.2u 0 20n
let la2 = v(xdut.la2p) - v(xdut.la2n)
let vint = v(xdut.xcore.xdcoc.vint)
wrdata rate_switch.txt la2 vint
.endc
.end
