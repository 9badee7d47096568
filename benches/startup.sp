Coclite start-up from a supply ramp
.include ../ip/coclite_core.spice
.include ../ip/coclite_rx.spice
.include operating_point_options.spice
.param iavg=25u cpd=0.5p rate=0 ramp=1u stop=300u
.csparam stop_s={stop}
.option method=gear reltol=1e-4

* supply, bench current and static pins come up together from zero
Vsup vdd 0 PWL(0 0 {ramp} {vdd})
Iref vdd ibias PWL(0 0 {ramp} 50u)
Brate rate 0 v=v(vdd)*{rate}
Btrim0 trim0 0 v=v(vdd)*{bit0}
Btrim1 trim1 0 v=v(vdd)*{bit1}
Btrim2 trim2 0 v=v(vdd)*{bit2}
Btrim3 trim3 0 v=v(vdd)*{bit3}
Btrim4 trim4 0 v=v(vdd)*{bit4}
Vtest test 0 0
XDUT iin ibias trim0 trim1 trim2 trim3 trim4 test rate atestp atestn outp outn vdd 0 coclite_rx

* photodiode with its light present from the start, tester and CDR loads
Iph 0 pd PWL(0 0 {ramp} {iavg})
Rpd pd iin 50
Cpd pd 0 {cpd}
Rmeter_p atestp 0 1g
Rmeter_n atestn 0 1g
Cload_p outp 0 100f
Cload_n outn 0 100f

.control
save vdd outp outn xdut.la2p xdut.la2n xdut.xcore.xdcoc.vint vsup#branch
tran 10n 300u 0 200n uic
let la2 = v(xdut.la2p) - v(xdut.la2n)
let idd = -i(vsup)
wrdata startup.txt v(xdut.xcore.xdcoc.vint) la2 idd
echo "stop_s = $&stop_s"
.endc
.end
