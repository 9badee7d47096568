Coclite supply current
.include receiver.spice
Iph 0 pd dc {iavg}
.option method=gear reltol=1e-4

.control
save vsup#branch
tran 0.1n 200n
meas tran idd avg i(vsup) from=100n to=200n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
