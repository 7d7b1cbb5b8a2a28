* Gilbert synapse: supply current at Ib2 = 0
.include benches/bias.spice

vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
ib1 vdd ctl1 {ictl}
ib2 vdd ctl2 0
iref vdd iref {iref}
xdut vdd 0 inp inn outp outn ctl1 ctl2 iref gilbert
cp outp 0 1p
cn outn 0 1p

.control
op
let supply_current_ua = -i(vdd)*1e6
echo "supply_current_ua = $&supply_current_ua"
* print the operating point of every node that bias.spice sets
.include benches/probes.control
.endc
.end
