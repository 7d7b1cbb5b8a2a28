# Datasheet test specification
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "supply_current"
figure = "op.supply_current_ua"
max = 200
unit = "uA"
about = "all current drawn from vdd"

[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 6
unit = "dB"
about = "differential gain at Ib2 = 0"

[[spec]]
name = "bandwidth"
figure = "ac.bandwidth_mhz"
min = 20
unit = "MHz"
about = "-3 dB bandwidth"

[[spec]]
name = "input_noise"
figure = "noise.input_noise_uv"
max = 50
unit = "uV"
about = "input-referred rms noise"

[[spec]]
name = "law_error"
figure = "law.law_error_pct"
max = 2
unit = "%"
about = "largest deviation from the law"

[[spec]]
name = "feedthrough"
figure = "feedthrough.feedthrough_ratio"
min = -0.031623
max = 0.031623
samples = 3
corners = ["tt", "ss_hot", "ff_cold"]
statistic = "3sigma"
about = "signed gain at Ib1 = Ib2 over Gmax"

[[spec]]
name = "area"
figure = "gilbert.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "bounding box of the cell"
