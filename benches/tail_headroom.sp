Coclite tail devices of LA1, LA2 and the buffer at the operating point
.include receiver.spice
Iph 0 pd dc {iavg}
.end
