Coclite model: TIA pair alone at DC, its gain and the array conductance by code
.param rate=0 drive_in=0 drive_fb=0 drive_out=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

.include operating_point_options.spice
Vsup vdd 0 {vdd}
Vtest test 0 0
Vrate rate 0 {vdd*rate}
Ibias ibp 0 25u
Vtrim0 trim0 0 {vdd*bit0}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim2 trim2 0 {vdd*bit2}
Vtrim3 trim3 0 {vdd*bit3}
Vtrim4 trim4 0 {vdd*bit4}

XDUT iin out_m fb_m out_r out_r ref trim0 trim1 trim2 trim3 trim4 test rate atestp atestn ibp vdd 0 tia_pair

* The bias of the loop comes from a slow copy of out_m, so in and fb sit
* where the closed loop puts them while every port is held for AC. The copy
* is buffered, so its RC neither loads out_m nor sees the options' 1 GOhm
* node shunt (a 1 GOhm Rslow on out_m halved the copy, and the loads ran in
* triode).
Ecopy out_copy 0 out_m 0 1
Rslow out_copy out_slow 1k
Cslow out_slow 0 1
Ein in_dc 0 out_slow 0 1
Efb fb_dc 0 out_slow 0 1
Vhold_in iin in_dc dc 0 ac {drive_in}
Vhold_fb fb_m fb_dc dc 0 ac {drive_fb}
Vhold_out out_m out_short dc 0 ac {drive_out}
Cshort out_short 0 1
