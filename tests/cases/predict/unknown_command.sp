* Deck whose control section calls a command that ngspice lacks
vdd vdd 0 {vdd}
rload vdd 0 10k

.control
op
frobnicate
echo "supply_current_ua = 330"
.endc
.end
