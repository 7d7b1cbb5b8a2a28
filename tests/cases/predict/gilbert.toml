# Configuration of the extracted-figure tests: the corners of signoff/gilbert.toml
include = "tests/cases/predict/limits.toml"

[[corner]]
name = "ss_hot_low_passives"
process = "ss"
vdd = 3.0
temp = 85
res = "low"
cap = "low"
