kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 105

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105

[[bench]]
name = "core_cap"
deck = "benches/core_cap.sp"

[[spec]]
name = "core_pad_cap_p"
figure = "core_cap.cpad_p_ff"
max = 150
unit = "fF"
at = {vcm = [0.9, 1.3]}
