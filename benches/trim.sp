Coclite trim test: two test currents in test mode at each code measured
.include receiver.spice
.param test_mode=1
.csparam supply={vdd}
.csparam itest_low={itest_low}
.csparam itest_high={itest_high}
Iph 0 pd dc {itest_low}

* Each op after an alter of the trim sources ends in gmin stepping anyway,
* so the plain Newton try is skipped; the solutions are the same.
.option noopiter
