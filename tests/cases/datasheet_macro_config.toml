include = "tests/cases/datasheet_leaf_limits.toml"

[library]
cells = ["hurdle_mixer"]

[[bench]]
name = "nodecap"
command = "tclsh benches/nodecap.tcl hurdle_mixer"
cell = "hurdle_mixer"
no_corners = "one extracted netlist"

[[spec]]
name = "cap_bb_p"
corners = ["tt"]
reason = "one extracted netlist"
figure = "nodecap.cap_bb_p_ff"
max = 300
unit = "fF"
about = "extracted wiring of the bb_p route"

[[spec]]
name = "match_bb"
corners = ["tt"]
reason = "one extracted netlist"
figure = "nodecap.match_bb_pct"
max = 10
unit = "%"
about = "bb_p and bb_n routes apart"

[[spec]]
name = "cap_rf_in"
corners = ["tt"]
reason = "one extracted netlist"
figure = "nodecap.cap_rf_in_ff"
max = 700
stretch = true
unit = "fF"
about = "extracted wiring of the rf_in route"

[[bench]]
name = "conv"
deck = "benches/macro.sp"

[[spec]]
name = "conv_gain_macro"
figure = "conv.gain_min_db"
min = 14
unit = "dB"
about = "conversion gain, the whole macro extracted flat"
