include = "tests/cases/datasheet_leaf_limits.toml"

[library]
cells = ["hm_tia"]

[[bench]]
name = "leaves"
deck = "benches/leaves.sp"

[[spec]]
name = "tia_transimpedance"
figure = "leaves.zt_dbohm"
min = 67.5
max = 71.5
unit = "dBohm"
about = "differential transimpedance at 10 MHz, hm_tia extracted"
