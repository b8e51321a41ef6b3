include = "tests/cases/datasheet_core_limits.toml"

[library]
cells = ["hm_core"]

[[bench]]
name = "s11"
deck = "benches/s11.sp"

[[bench]]
name = "nodecap"
command = "tclsh benches/nodecap.tcl"
cell = "hm_core"
no_corners = "one extracted netlist"
