* hold_cap: non-MIM capacitance on the hold from 1.0 to 2.4 V, CH left out

* Each copy drives its hold from a source with 1 V of ac at 100 kHz. The sample and
* pre-charge switches sit open as while a sample is held, their gates held by their
* level shifters. vint is ac ground, as the integrator is while it integrates.
* sf_gate_range_ff leaves out 1.0 V, which lies below the range.

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrst vrst 0 2.25
vvint vint 0 2.25
vopen open 0 0
vclose close 0 {vddd}

* switches and shifter's gate
xlvl_smp vdd vddd vss open smp smpb lvl
xlvl_pre vdd vddd vss open pre preb lvl
xsh vdd vss vint hold vrst smp smpb pre preb sh
xsf vdd vss hold out vbn sf
cout out 0 1p
vhold hold 0 dc 1.65 ac 1

* shifter's gate alone
xsf_gate vdd vss hold_gate out_gate vbn sf
cout_gate out_gate 0 1p
vhold_gate hold_gate 0 dc 1.65 ac 1

* joined: the sample switch closed onto a source on vint, the pre-charge open
xlvl_smp_joined vdd vddd vss close smp_joined smpb_joined lvl
xlvl_pre_joined vdd vddd vss open pre_joined preb_joined lvl
xsh_joined vdd vss vint_joined hold_joined vrst smp_joined smpb_joined pre_joined preb_joined sh
xsf_joined vdd vss hold_joined out_joined vbn sf
cout_joined out_joined 0 1p
vvint_joined vint_joined 0 dc 1.65 ac 1

.control
set num_threads=1
let levels = vector(16)
let hold_ff = vector(16)
let gate_ff = vector(16)
let joined_ff = vector(16)
let index = 0
foreach level 1.0 1.04 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4
  let levels[index] = $level
  alter vhold dc = $level
  alter vhold_gate dc = $level
  alter vvint_joined dc = $level
  ac lin 1 100k 100k
  let hold_ff[index] = -1e15 * imag(i(vhold)) / (2 * pi * 100k)
  let gate_ff[index] = -1e15 * imag(i(vhold_gate)) / (2 * pi * 100k)
  let joined_ff[index] = -1e15 * imag(i(vvint_joined)) / (2 * pi * 100k)
  let index = index + 1
end
let hold_nonmim_ff = vecmax(hold_ff)
let hold_spread_ff = vecmax(hold_ff) - vecmin(hold_ff)
let sf_gate_ff = vecmax(gate_ff)
let sf_gate_range_ff = vecmax(gate_ff[1,15])
let hold_joined_ff = vecmax(joined_ff)
print levels hold_ff gate_ff joined_ff
print hold_nonmim_ff hold_spread_ff sf_gate_ff sf_gate_range_ff hold_joined_ff
.endc
.end
