Coclite TIA pair alone, main-to-replica match of the DC transimpedance
.param itest=0 rate=0

Vsup vdd 0 {vdd}
Vtest test 0 0
Vrate rate 0 {vdd*rate}

* the 25 uA branch that the bias block sinks from the load bias
Ibias ibp 0 25u

* All branches on, so every unit of both arrays carries current.
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 {vdd}

* photodiode into the main input
Iph 0 pd dc {itest}
Rpd pd iin 50
Cpd pd 0 0.5p

* The replica's input has no port. ngspice joins a top-level node named
* after an inner net of an instance to that net, so the same test current
* goes into xdut.in_r.
Ireplica 0 xdut.in_r dc {itest}

* loops closed as in coclite_rx
XDUT iin out_m out_m out_r out_r ref trim0 trim1 trim2 trim3 trim4 test rate atestp atestn ibp vdd 0 tia_pair

* LA1's input, 70 fF a side (la_stage alone at tt, 100 MHz)
Cla_m out_m 0 70f
Cla_r out_r 0 70f

* tester voltmeter
Rmeter_p atestp 0 1g
Rmeter_n atestn 0 1g

.control
op
alterparam itest=10u
reset
op
let zt_main = (op1.v(out_m) - op2.v(out_m)) / 10u
let zt_replica = (op1.v(out_r) - op2.v(out_r)) / 10u
let zt_main_kohm = zt_main / 1e3
let zt_replica_kohm = zt_replica / 1e3
let zt_match_pct = 200 * abs(zt_main - zt_replica) / (abs(zt_main) + abs(zt_replica))
echo "zt_main_kohm = $&zt_main_kohm"
echo "zt_replica_kohm = $&zt_replica_kohm"
echo "zt_match_pct = $&zt_match_pct"
.endc
.end
