* receiver blocks wired as in coclite_rx, with the TIA loops and the offset
* loop brought out to separate nets so that a loop bench can break them
XBIAS ibias ibp_tia ibn_la1 ibn_la2 ibn_buf ibn_dcoc ibp_dcoc vdd 0 bias
XTIA iin out_m fb_m out_r fb_r trim0 trim1 trim2 trim3 trim4 test atestp atestn ibp_tia vdd 0 tia_pair
XLA1 out_r out_m la1p la1n ibn_la1 vdd 0 la_stage
XLA2 la1p la1n la2p la2n ibn_la2 vdd 0 la_stage
XBUF la2p la2n outp outn ibn_buf vdd 0 cml_buffer
XDCOC senp senn iin test ibn_dcoc ibp_dcoc vdd 0 dcoc

* estimated wire loads, as in coclite_rx
Cw_iin iin 0 30f
Cw_outm out_m 0 10f
Cw_outr out_r 0 10f
Cw_la1p la1p 0 10f
Cw_la1n la1n 0 10f
Cw_la2p la2p 0 10f
Cw_la2n la2n 0 10f
