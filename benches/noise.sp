Coclite input-referred noise, 1 MHz to the bit rate (500 MHz or 1.25 GHz)
.include receiver.spice
Iph 0 pd dc {iavg} ac 1
.csparam rate_pin={rate}

.control
if rate_pin > 0.5
  noise v(outp,outn) iph lin 1250 1meg 1250meg
else
  noise v(outp,outn) iph lin 500 1meg 500meg
end
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
