include = "tests/cases/datasheet_leaf_limits.toml"

[library]
cells = ["hm_bleed"]

[[bench]]
name = "leaves"
deck = "benches/leaves.sp"

[[spec]]
name = "bleed_match"
figure = "leaves.bleed_ratio_cs"
min = 0.97
max = 1.03
about = "CS bleed over 24 replica fingers, hm_bleed extracted"
