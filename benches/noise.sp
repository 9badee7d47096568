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
* The bench runner integrates the spectrum, because inoise_total can come back
* as not a number while every point of the spectrum is finite.
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
