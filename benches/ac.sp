Coclite chain ac response
.include receiver.spice
Iph 0 pd dc {iavg} ac 1

.control
ac dec 40 10k 20g
let zt = v(outp) - v(outn)
wrdata ac.txt zt
let tia = v(xdut.xcore.ref) - v(xdut.out_m)
let la1 = v(xdut.xcore.la1p) - v(xdut.xcore.la1n)
let la2 = v(xdut.la2p) - v(xdut.la2n)
wrdata ac_stages.txt tia la1 la2
.endc
.end
