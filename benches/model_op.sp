Coclite model: operating point of the receiver in its bench
.include receiver.spice
Iph 0 pd dc {iavg}
.csparam photodiode_f={cpd}
