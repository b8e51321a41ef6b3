include = "signoff/hurdle_mixer.toml"

[[corner]]
name = "ss_cold_1v9"
process = "ss"
vdd = 1.9
temp = -40
res = "high"
cap = "high"
params = { dvdd = 1.9 }

[library]
cells = ["hm_core"]

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.9
temp = 85
res = "high"
cap = "high"
params = { dvdd = 1.9 }
