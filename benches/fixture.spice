* bench sources and loads around the receiver
.param iavg=5u cpd=0.5p rate=0

.include operating_point_options.spice

* supply and reference
Vsup vdd 0 {vdd}
Iref vdd ibias 50u

* rate pin, 1 for 1.25 Gb/s
Vrate rate 0 {vdd*rate}

* trim code, set by the production trim
Vtrim0 trim0 0 {vdd*bit0}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim2 trim2 0 {vdd*bit2}
Vtrim3 trim3 0 {vdd*bit3}
Vtrim4 trim4 0 {vdd*bit4}

* photodiode, current source into pd
Rpd pd iin 50
Cpd pd 0 {cpd}

* tester voltmeter and CDR inputs
Rmeter_p atestp 0 1g
Rmeter_n atestn 0 1g
Cload_p outp 0 100f
Cload_n outn 0 100f
