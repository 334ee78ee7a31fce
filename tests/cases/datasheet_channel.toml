include = "tests/cases/datasheet_channel.limits.toml"

[[bench]]
name = "frame"
deck = "benches/frame.sp"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "clamp"
deck = "benches/clamp.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "logic"
command = "bash scripts/logic_bench.sh"
no_corners = "Icarus only"

[[spec]]
name = "clamp_leakage"
figure = "clamp.leak_change_pa"
max = 10
unit = "pA"

[[spec]]
name = "supply_current"
figure = "frame.supply_ua"
max = 120
unit = "uA"
corners = ["tt"]

[[cell]]
name = "ota"
layout = "build/layout/ota.gds"
netlist = ""
