* made-up kit for the parasitics tests
.option scale=1.0u

.param
+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}
+ sw_mm_cmim = 0.01
