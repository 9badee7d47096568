Coclite input-referred noise, 1 to 500 MHz
.include receiver.spice
Iph 0 pd dc {iavg} ac 1

.control
noise v(outp,outn) iph lin 500 1meg 500meg
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
