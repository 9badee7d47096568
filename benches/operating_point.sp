Coclite receiver operating point at the mean light, the starting guess of the transient benches
.include receiver.spice
Iph 0 pd dc {iavg}

.control
op
print all > operating_point.txt
.endc
.end
