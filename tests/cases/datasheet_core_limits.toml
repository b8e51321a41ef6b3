kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.7
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.9
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "core_s11"
figure = "s11.s11_max_db"
max = -10
unit = "dB"
about = "S11 with hm_core extracted"

[[spec]]
name = "cap_input"
corners = ["tt"]
reason = "one extracted netlist"
figure = "nodecap.cap_input_ff"
max = 700
unit = "fF"
about = "extracted capacitance of rf_in"
