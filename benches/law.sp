* Gilbert synapse: signed gain at 1 kHz over eleven control splits
.include benches/bias.spice
.param split=0

vdd vdd 0 {vdd}
vin in 0 dc 0 ac 1
einp inp cm in 0 0.5
einn inn cm in 0 -0.5
vcm cm 0 {vcm}
ib1 vdd ctl1 {ictl*(1-split)}
ib2 vdd ctl2 {ictl*split}
iref vdd iref {iref}
xdut vdd 0 inp inn outp outn ctl1 ctl2 iref gilbert
cp outp 0 1p
cn outn 0 1p

.control
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let fraction = $step/10
  alterparam split = $&fraction
  reset
  op
  * print the operating point of every node that bias.spice sets
  .include benches/probes.control
  ac lin 1 1e3 1e3
  let gain = real(v(outp)-v(outn))
  echo "gain_split_$step = $&gain"
end
.endc
.end
