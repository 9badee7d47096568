Coclite TIA pair alone, main TIA -3 dB bandwidth on the photodiode
.param rate=0 iavg=5u

Vsup vdd 0 {vdd}
Vtest test 0 0
Vrate rate 0 {vdd*rate}
Ibias ibp 0 25u

* mid code 16
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* photodiode
Iph 0 pd dc {iavg} ac 1
Rpd pd iin 50
Cpd pd 0 0.5p

XDUT iin out_m out_m out_r out_r ref trim0 trim1 trim2 trim3 trim4 test rate atestp atestn ibp vdd 0 tia_pair

* LA1's input, 70 fF a side, and the wire estimates of coclite_core
Cla_m out_m 0 70f
Cla_r ref 0 70f
Cw_iin iin 0 30f
Cw_outm out_m 0 10f
Cw_outr out_r 0 10f
Cw_ref ref 0 10f
Rmeter_p atestp 0 1g
Rmeter_n atestn 0 1g

.control
ac dec 40 1meg 20g
meas ac zt_lf find vm(out_m) at=10meg
let edge = zt_lf / sqrt(2)
meas ac bw when vm(out_m)=edge fall=last
meas ac zt_peak max vm(out_m)
let zt_kohm = zt_lf / 1e3
let bw_mhz = bw / 1e6
let peaking_db = 20 * log10(zt_peak / zt_lf)
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
