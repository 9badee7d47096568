Coclite trim test point: two test currents in test mode
.include receiver.spice
.param test_mode=1
Iph 0 pd dc {itest_low}

.control
op
let vlow = v(atestp) - v(atestn)
alter iph dc = itest_high
op
let vhigh = v(atestp) - v(atestn)
echo "vtest_low = $&op1.vlow"
echo "vtest_high = $&vhigh"
.endc
.end
