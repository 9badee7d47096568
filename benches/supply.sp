Coclite supply rejection at both rates, referred to the input
.include receiver.spice
Iph 0 pd dc {iavg} ac 1
.csparam supply={vdd}

.control
* rate 0, light then supply; rate 1, supply then light
alter vrate dc = 0
ac dec 20 10k 10g
alter @iph[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 10k 10g
alter vrate dc = supply
ac dec 20 10k 10g
alter @iph[acmag] = 1
alter @vsup[acmag] = 0
ac dec 20 10k 10g

let rejection_0 = mag(ac2.v(outp) - ac2.v(outn)) / mag(ac1.v(outp) - ac1.v(outn))
let rejection_1 = mag(ac3.v(outp) - ac3.v(outn)) / mag(ac4.v(outp) - ac4.v(outn))
wrdata supply_rejection.txt rejection_0 rejection_1
.endc
.end
