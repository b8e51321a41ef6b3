include = "tests/cases/datasheet_leaf_limits.toml"

[library]
cells = ["hm_bias"]

[[bench]]
name = "leaves"
deck = "benches/leaves.sp"

[[spec]]
name = "vcm"
figure = "leaves.vcm_v"
min = 0.45
max = 0.55
unit = "V"
about = "common-mode reference, hm_bias extracted"
