include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "clock"
deck = "benches/clock.sp"

[[bench]]
name = "cpad"
deck = "benches/cpad.sp"

[[bench]]
name = "hbm"
deck = "benches/hbm.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "stage1"
deck = "benches/stage1.sp"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "model"
command = "true"

[[spec]]
name = "stage1_tail_margin"
figure = "stage1.sat_tail1_v"
min = 0.05
unit = "V"
at = {vcm = [0.9, 1.3]}

[[spec]]
name = "clkout_leak_test"
figure = "idle.clkout_leaktest_v"
min = -0.1
max = 0.1
unit = "V"

[[spec]]
name = "duty_sigma"
figure = "clock.duty_pct"
max = 0.8
unit = "%"
stretch = true
samples = 30
statistic = "sigma"
corners = ["tt"]
