# Datasheet test crossing
[[crossing]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
