* Coclite receiver core, with the TIA and offset loop nets as ports
* The wire loads are estimates for the nets between blocks. The TIA pair's own wiring,
* up to its ports, comes from its extraction and adds to them.

.subckt coclite_core iin out_m fb_m out_r fb_r senp senn la2p la2n ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd vss

* bias distribution
XBIAS ibias rate ibp_tia ibn_la1 ibn_la2 ibn_buf ibn_dcoc ibp_dcoc vdd vss bias

* main and replica TIA
XTIA iin out_m fb_m out_r fb_r ref trim0 trim1 trim2 trim3 trim4 test rate atestp atestn ibp_tia vdd vss tia_pair

* limiting chain, filtered replica on the positive input so light drives outp up
XLA1 ref out_m la1p la1n tail_la1 tail_la1 ibn_la1 rate vdd vss la_stage
XLA2 la1p la1n la2p la2n tail_la2 vss ibn_la2 rate vdd vss la_stage
XBUF la2p la2n outp outn ibn_buf rate vdd vss cml_buffer

* offset loop, sinking from the input
XDCOC senp senn iin test ibn_dcoc ibp_dcoc vdd vss dcoc

* estimated wire loads
Cw_iin iin vss 30f
Cw_outm out_m vss 10f
Cw_outr out_r vss 10f
Cw_ref ref vss 10f
Cw_la1p la1p vss 10f
Cw_la1n la1n vss 10f
Cw_la2p la2p vss 10f
Cw_la2n la2n vss 10f
.ends coclite_core
