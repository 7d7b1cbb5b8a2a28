# Datasheet test configuration
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "law"
deck = "benches/law.sp"

[[bench]]
name = "feedthrough"
deck = "benches/feedthrough.sp"
