Coclite whole-chain eye, two PRBS7 periods at 1.25 Gb/s
.include receiver.spice
.include prbs7_photocurrent_rate1.spice
.option method=gear reltol=1e-4

.control
save outp outn
tran 4p 206.4n 0 32p
let vd = v(outp) - v(outn)
wrdata eye.txt vd v(outp) v(outn)
.endc
.end
