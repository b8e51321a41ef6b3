include = "tests/cases/datasheet_leaf_limits.toml"

[[bench]]
name = "conv"
deck = "benches/macro.sp"

[[spec]]
name = "conv_gain_macro"
figure = "conv.gain_min_db"
min = 14
unit = "dB"
about = "conversion gain, the whole macro extracted flat"
