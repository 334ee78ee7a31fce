# small channel for tests/test_datasheet_rows.py: three corners and one row of each kind

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.15
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.45
temp = 85

[[spec]]
name = "swing"
figure = "frame.swing_v"
min = 0.8
max = 1.2
unit = "V"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "leakage"
figure = "clamp.leak_pa"
max = 10
unit = "pA"

[[spec]]
name = "noise"
figure = "noise.input_pa"
max = 0.5
unit = "pA/rtHz"

[[spec]]
name = "offset"
figure = "offset.active_mv"
max = 3.0
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "mismatch at typical"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50
unit = "us"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench has no corner"

[[spec]]
name = "noise_stretch"
figure = "noise.input_pa"
max = 0.3
unit = "pA/rtHz"
stretch = true
