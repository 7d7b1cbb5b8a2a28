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

* test currents across each res_xhigh_po segment, off except in its own ac run
izrl1_1 vdd xdut.rl1_1 dc 0 ac 0
izrl1_2 xdut.rl1_1 outn dc 0 ac 0
izrl2_1 vdd xdut.rl2_1 dc 0 ac 0
izrl2_2 xdut.rl2_1 outp dc 0 ac 0
izrd_1 xdut.sa xdut.rd_1 dc 0 ac 0
izrd_2 xdut.rd_1 xdut.sb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
* print the operating point of every node that bias.spice sets
foreach net xa xb sa sb cs
  let node = v(xdut.$net)
  echo "node_$net = $&node"
end
foreach net ctl1 ctl2 iref outp outn
  let node = v($net)
  echo "node_$net = $&node"
end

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
* Each echo names the segment's two nets in the cell and its file, which the post script pairs with the netlist.
alter @izrl1_1[acmag]=1
ac dec 100 1k 1meg
let transfer = v(outp)-v(outn)
wrdata transfer_rl1_1.txt transfer
echo "transfer vdd rl1_1 transfer_rl1_1.txt"
alter @izrl1_1[acmag]=0

alter @izrl1_2[acmag]=1
ac dec 100 1k 1meg
let transfer = v(outp)-v(outn)
wrdata transfer_rl1_2.txt transfer
echo "transfer rl1_1 outn transfer_rl1_2.txt"
alter @izrl1_2[acmag]=0

alter @izrl2_1[acmag]=1
ac dec 100 1k 1meg
let transfer = v(outp)-v(outn)
wrdata transfer_rl2_1.txt transfer
echo "transfer vdd rl2_1 transfer_rl2_1.txt"
alter @izrl2_1[acmag]=0

alter @izrl2_2[acmag]=1
ac dec 100 1k 1meg
let transfer = v(outp)-v(outn)
wrdata transfer_rl2_2.txt transfer
echo "transfer rl2_1 outp transfer_rl2_2.txt"
alter @izrl2_2[acmag]=0

alter @izrd_1[acmag]=1
ac dec 100 1k 1meg
let transfer = v(outp)-v(outn)
wrdata transfer_rd_1.txt transfer
echo "transfer sa rd_1 transfer_rd_1.txt"
alter @izrd_1[acmag]=0

alter @izrd_2[acmag]=1
ac dec 100 1k 1meg
let transfer = v(outp)-v(outn)
wrdata transfer_rd_2.txt transfer
echo "transfer rd_1 sb transfer_rd_2.txt"
alter @izrd_2[acmag]=0
.endc
.end
