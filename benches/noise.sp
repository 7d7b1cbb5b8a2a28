* Gilbert synapse: input noise from 1 kHz to 1 MHz at Ib2 = 0, with the res_xhigh_po transfers
.include benches/bias.spice

vdd vdd 0 {vdd}
vin in 0 dc 0 ac 1
einp inp cm in 0 0.5
einn inn cm in 0 -0.5
vcm cm 0 {vcm}
ib1 vdd ctl1 {ictl}
ib2 vdd ctl2 0
iref vdd iref {iref}
xdut vdd 0 inp inn outp outn ctl1 ctl2 iref gilbert
cp outp 0 1p
cn outn 0 1p

* test current across each res_xhigh_po segment
.include benches/segments.spice

.control
set wr_singlescale
set wr_vecnames

op
* print the operating point of every node that bias.spice sets
.include benches/probes.control

* run the noise analysis
noise v(outp,outn) vin dec 100 1k 1meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* measure the differential gain
ac dec 100 1k 1meg
let gain = v(outp)-v(outn)
wrdata noise_gain.txt gain
alter @vin[acmag]=0

* measure each segment's transfer impedance with the input off
.include benches/segments.control
.endc
.end
