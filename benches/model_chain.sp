Coclite model: limiting stages and buffer alone, each loaded by the next
.param v_cm=0.55 iavg=0 rate=0

.include operating_point_options.spice
Vsup vdd 0 {vdd}
Vrate rate 0 {vdd*rate}

* The stages take their currents from the bias block, which switches them with rate.
* Its TIA and offset-loop branches end on the rails.
Iref vdd ibias 50u
XBIAS ibias rate vdd ibn_la1 ibn_la2 ibn_buf 0 vdd vdd 0 bias

* LA1 input at the TIA outputs' level, driven differentially
Vcm cm 0 {v_cm}
Vdrive inp cm dc 0 ac 1

XLA1 inp cm la1p la1n tail_la1 tail_la1 ibn_la1 rate vdd 0 la_stage
XLA2 la1p la1n la2p la2n tail_la2 0 ibn_la2 rate vdd 0 la_stage
XBUF la2p la2n outp outn ibn_buf rate vdd 0 cml_buffer

* estimated wire loads as in coclite_core, CDR inputs
Cw_la1p la1p 0 10f
Cw_la1n la1n 0 10f
Cw_la2p la2p 0 10f
Cw_la2n la2n 0 10f
Cload_p outp 0 100f
Cload_n outn 0 100f

.control
ac dec 20 1meg 200g
let stage1 = (v(la1p) - v(la1n)) / v(inp, cm)
let stage2 = (v(la2p) - v(la2n)) / (v(la1p) - v(la1n))
let stage3 = (v(outp) - v(outn)) / (v(la2p) - v(la2n))
wrdata model_stages.txt stage1 stage2 stage3
noise v(outp, outn) vdrive dec 20 1meg 25g
setplot noise1
wrdata model_chain_noise.txt inoise_spectrum
.endc
.end
