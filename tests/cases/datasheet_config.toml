include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["hm_core", "hm_bleed", "hm_tia", "hm_bias"]
schematic = ["spice/{cell}.spice"]

[[bench]]
name = "conv"
deck = "benches/conv.sp"
post = "tclsh scripts/conv_post.tcl"

[[bench]]
name = "s11"
deck = "benches/s11.sp"
as_printed = ["s11_max_db"]

[[bench]]
name = "noise"
command = "tclsh benches/noise.tcl"
cell = ["hm_core", "hm_bleed", "hm_tia", "hm_bias"]

[[bench]]
name = "headroom"
command = "tclsh benches/headroom.tcl"
cell = ["hm_bleed", "hm_tia", "hm_bias"]

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"
cell = ["hm_core", "hm_bleed", "hm_tia", "hm_bias"]

[[bench]]
name = "modelnoise"
command = "tclsh benches/modelnoise.tcl"
cell = ["hm_core", "hm_bleed", "hm_tia", "hm_bias"]

# a row of the project's own
[[spec]]
name = "headroom_cs"
figure = "headroom.margin_cs_v"
min = 0.15
unit = "V"
about = "V_DS - V_DSsat of the common-source device"
