* made-up res_xhigh_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd} ;  effective width
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
rbody r0 r1 r = {2000*leff/weff}
.ends sky130_fd_pr__res_xhigh_po
