* Differential pair on ideal noisy resistors of the res_xhigh_po values at tt and 27 C
.subckt pair vdd vss inp inn outp outn
xm1 outn inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 nf=4
xm2 outp inn sb vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 nf=4
it1 sa vss 50u
it2 sb vss 50u
* body 2000 (l - 0.0592) / (w - 0.056) and two heads of 188.2 / (w - 0.056 + 1.41) with their tc
rrd_1 sa rd_1 2194.53
rrd_2 rd_1 sb 2194.53
rrl1_1 vdd rl1_1 5957.03
rrl1_2 rl1_1 outn 5957.03
rrl2_1 vdd rl2_1 5957.03
rrl2_2 rl2_1 outp 5957.03
.ends pair
