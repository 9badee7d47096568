* Coclite receiver front end, top level

.subckt coclite_rx iin ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd vss

* TIA loops closed on out_m and out_r, offset loop sensing LA2
XCORE iin out_m out_m out_r out_r la2p la2n la2p la2n ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd vss coclite_core

.ends coclite_rx
