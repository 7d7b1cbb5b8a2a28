* Gilbert synapse: gain at 1 kHz and -3 dB bandwidth at Ib2 = 0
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

.control
op
* print the operating point of every node that bias.spice sets
.include benches/probes.control

ac dec 100 1k 1g
let gain_db = db(v(outp)-v(outn))
meas ac gain_max_db find gain_db at=1e3
let share = mag(v(xdut.sa)-v(xdut.sb))/mag(v(inp)-v(inn))
meas ac degeneration_share find share at=1e3
let edge = gain_max_db - 3
meas ac bandwidth when gain_db=edge fall=1
let bandwidth_mhz = bandwidth/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc
.end
