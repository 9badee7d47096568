Coclite whole-chain eye, two PRBS7 periods at 500 Mb/s
.include receiver.spice
.include prbs7_photocurrent.spice
.option method=gear reltol=1e-4

.control
save outp outn
tran 5p 516n 0 80p
let vd = v(outp) - v(outn)
wrdata eye.txt vd v(outp) v(outn)
.endc
.end
