Coclite rate toggle with 500 Mb/s data around the judged stretches, 0 to 1 and back
.include ../ip/coclite_core.spice
.include ../ip/coclite_rx.spice
.include fixture.spice
.param rise=1u fall=22u stop=43u edge=100p
.csparam rise_s={rise}
.csparam fall_s={fall}
.csparam stop_s={stop}
Vtest test 0 0
Iph 0 pd dc {iavg}
.option method=gear reltol=1e-4

* The fixture's Vrate stays on its own node. The pin is driven through 100 Ohm by a
* source with 100 ps edges.
Vtoggle toggle 0 PWL(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)
Rtoggle toggle rate_pin 100
XDUT iin ibias trim0 trim1 trim2 trim3 trim4 test rate_pin atestp atestn outp outn vdd 0 coclite_rx

* The runner adds Idata around iavg: PRBS7 data in a window of 1.27 us that ends
* 21 us after each toggle, and the data's mean between the windows. No step cap
* below 20 ns is set, so the run steps coarsely where there is no data and the
* truncation error sets the step in the windows. On the typical eye that gave
* 659.9 mV and 0.0147 UI against 661.4 mV and 0.0154 UI with the eye bench's 80 ps cap.
* This leaves out what the data does between the windows other than through its
* mean: the toggles and the first 19.7 us of settling see no data, and the offset
* loop settles on the mean light rather than on LA2's average with limited data,
* which a window of 1.27 us is too short to move much.

.control
save outp outn
echo "rise_s = $&rise_s"
echo "fall_s = $&fall_s"
echo "stop_s = $&stop_s"
tran 1n 43u 0 20n
let vd = v(outp) - v(outn)
wrdata rate_toggle.txt vd
.endc
.end
