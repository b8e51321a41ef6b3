# limits for the datasheet tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "a note with # inside, and a comma"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { dvdd = 1.8 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.7
temp = -40
res = "high"
cap = "high"
params = { dvdd = 1.7 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.9
temp = 85
res = "low"
cap = "low"
params = { dvdd = 1.9 }

[[spec]]
name = "conv_gain"
figure = "conv.gain_min_db"
min = 14
unit = "dB"
about = "conversion gain, lowest of 433, 674 and 915 MHz RF"

[[spec]]
name = "s11"
figure = "s11.s11_max_db"
max = -10
unit = "dB"
about = "highest input reflection, \"core extracted\""

[[spec]]
name = "nf_dsb"
figure = "noise.nf_dsb_915_db"
max = 7
unit = "dB"
about = "noise-figure estimate at 915 MHz"

[[spec]]
name = "power"
figure = "conv.power_mw"
max = 25
unit = "mW"
corners = ["tt"]
reason = "active power is specified at the typical corner"
about = "active supply power"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
about = "IIP3 of the model"

[[spec]]
name = "gain_mismatch"
figure = "conv.gain_min_db"
min = 14
unit = "dB"
samples = 3
about = "conversion gain with mismatch"

[[spec]]
name = "nf_mismatch"
figure = "noise.nf_dsb_915_db"
max = 7
unit = "dB"
samples = 4
about = "noise-figure estimate with mismatch"

[[spec]]
name = "nf_typical"
figure = "noise.nf_dsb_915_db"
max = 5.5
unit = "dB"
stretch = true
corners = ["tt"]
about = "noise-figure estimate, typical corner"

[[spec]]
name = "headroom_hot"
figure = "headroom.margin_cg_v"
min = 0.15
unit = "V"
corners = ["slow"]
reason = "the hot and low crossing"
at = {temp = 85, vdd = 1.7}
about = "V_DS - V_DSsat of the common-gate device at 85 C and 1.7 V"
