* Gilbert synapse: share of the input voltage across RD at 1 kHz and Ib2 = 0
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
.nodeset v(outp)={vdd-0.3} v(outn)={vdd-0.3}

.control
ac lin 1 1e3 1e3
let share = real(v(xdut.sa)-v(xdut.sb))
echo "degeneration_share = $&share"
.endc
.end
