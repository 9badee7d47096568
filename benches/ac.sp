Coclite chain ac response
.include receiver.spice
Iph 0 pd dc {iavg} ac 1

.control
ac dec 40 10k 20g
let zt = v(outp) - v(outn)
wrdata ac.txt zt
.endc
.end
