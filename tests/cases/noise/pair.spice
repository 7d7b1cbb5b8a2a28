* Differential pair on res_xhigh_po loads and degeneration
.subckt pair vdd vss inp inn outp outn
xm1 outn inp sa vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 nf=4
xm2 outp inn sb vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 nf=4
it1 sa vss 50u
it2 sb vss 50u
xrd_1 sa rd_1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=3
xrd_2 rd_1 sb vss sky130_fd_pr__res_xhigh_po_2p85 l=3
xrl1_1 vdd rl1_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=4
xrl1_2 rl1_1 outn vss sky130_fd_pr__res_xhigh_po_1p41 l=4
xrl2_1 vdd rl2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=4
xrl2_2 rl2_1 outp vss sky130_fd_pr__res_xhigh_po_1p41 l=4
.ends pair
