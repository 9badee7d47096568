* whole receiver in its bench
.include ../ip/coclite_core.spice
.include ../ip/coclite_rx.spice
.include fixture.spice
.param test_mode=0
Vtest test 0 {vdd*test_mode}
XDUT iin ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd 0 coclite_rx
