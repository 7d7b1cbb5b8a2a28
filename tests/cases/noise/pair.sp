* Differential pair: input noise from 1 kHz to 1 MHz with the res_xhigh_po transfers
vdd vdd 0 3.3
vin in 0 dc 0 ac 1
einp inp cm in 0 0.5
einn inn cm in 0 -0.5
vcm cm 0 1.5
xdut vdd 0 inp inn outp outn pair
cp outp 0 1p
cn outn 0 1p

* test current across each res_xhigh_po segment, written by the test as for the noise bench
.include segments.spice

.control
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn)
noise v(outp,outn) vin dec 100 1k 1meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
setplot noise2
print inoise_total

ac dec 100 1k 1meg
let gain = v(outp)-v(outn)
wrdata noise_gain.txt gain
alter @vin[acmag]=0

.include segments.control
.endc
.end
