* made-up thick-oxide nfet with two bins that share the edge at L = 2 um

.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}

.model nhv_model.1 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 2E-5 version = 4.5 permod = 1
+ dwc = 1E-8 xl = 0 xw = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1
+ cjs = {1.0E-03*sw_func_nsd_pw_cj} mjs = 0.5 pbs = 0.8
+ cjsws = {1.0E-10*sw_func_nsd_pw_cj} mjsws = 0.25 pbsws = 0.4
+ cjswgs = {5.0E-11*sw_func_nsd_pw_cj} mjswgs = 0.75 pbswgs = 0.6
+ tnom = 30 tcj = 1E-3 tcjsw = 5E-4 tcjswg = 0
+ tpb = 2E-3 tpbsw = 1E-3 tpbswg = 0

.model nhv_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6
+ wmax = 2E-5 version = 4.5 permod = 1
+ dwc = 1E-8 xl = 0 xw = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1
+ cjs = {2.0E-03*sw_func_nsd_pw_cj} mjs = 0.5 pbs = 0.8
+ cjsws = {1.0E-10*sw_func_nsd_pw_cj} mjsws = 0.25 pbsws = 0.4
+ cjswgs = {5.0E-11*sw_func_nsd_pw_cj} mjswgs = 0.75 pbswgs = 0.6
+ tnom = 30 tcj = 1E-3 tcjsw = 5E-4 tcjswg = 0
+ tpb = 2E-3 tpbsw = 1E-3 tpbswg = 0

.ends sky130_fd_pr__nfet_g5v0d10v5
