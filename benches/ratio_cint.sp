* ratio: cint capacitance with cs switched in over that with cs at ground, against the unit counts

* One copy sees vint, cs and hold driven together, the other vint and hold with cs at
* AC ground. The plates sit at half the supply, near the reset level of vint. The unit
* counts are those of cells/cint.sch and must change with it. A trim unit counts by its
* area with the kit's nominal edge growth of 0.15 um against the unit's.
.param n_trim = 2 trim = 2.0 unit = 2.94
.csparam n_cf = 6
.csparam n_cs = {52 + n_trim * ((trim + 0.15) / (unit + 0.15))**2}
.csparam n_ch = 3

xslow all all all vss cint
xfast fast 0 fast vss cint
vvss vss 0 0
vall all 0 dc {vdd / 2} ac 1
vfast fast 0 dc {vdd / 2} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_slow_ff = imag(-i(vall)) / (2 * pi * 1e6) * 1e15
let c_fast_ff = imag(-i(vfast)) / (2 * pi * 1e6) * 1e15
let units = (n_cf + n_cs + n_ch) / (n_cf + n_ch)
let ratio_error_pct = abs(c_slow_ff / c_fast_ff / units - 1) * 100
print c_slow_ff
print c_fast_ff
print ratio_error_pct
.endc

.end
