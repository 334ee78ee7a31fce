# one drawn cell for tests/test_datasheet_rows.py

kind = "analog"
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

[[spec]]
name = "ratio_error"
figure = "ratio.ratio_error_pct"
max = 1.5
unit = "%"

[library]
cells = ["cint"]
layout = "build/layout/cint.gds"
schematic = "build/cint.spice"

[[bench]]
name = "ratio"
deck = "benches/ratio_cint.sp"
