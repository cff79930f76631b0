# datasheet test limits

kind = "models"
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

[[spec]]
name = "pad_cap_p"
figure = "cpad.cpad_p_ff"
max = 150
unit = "fF"
about = "PADP at 1 GHz"
at = {vcm = [0.9, 1.3]}

[[spec]]
name = "hbm_pos_p"
figure = "hbm.vgate_pos_p_v"
max = 4.0
unit = "V"

[[spec]]
name = "dcd"
figure = "clock.dcd_pct"
max = 3
unit = "%"
at = {vcm = [0.9, 1.3]}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "model_delay"
figure = "model.delay_error_pct"
max = 10
unit = "%"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
