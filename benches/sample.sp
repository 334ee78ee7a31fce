* sample: hold step when the sample switch opens, over the range, in both windows

* vint and the hold start joined at each level, with the integrator's own capacitors
* on vint (CF alone in the 10 us window, CF and CS in the 64 us window), and the sample
* switch opens through its level shifter. The spread of the step over the range is
* what reaches the INL and the window mismatch.

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xcint vint cs hold vss cint
xintg vdd vss vint cs vrst rst rstb mode modeb park parkb intg
xsh vdd vss vint hold vrst smp smpb pre preb sh
xsf vdd vss hold out vbn sf
xlvl_smp vdd vddd vss smp_l smp smpb lvl
xlvl_mode vdd vddd vss mode_l mode modeb lvl
xlvl_park vdd vddd vss park_l park parkb lvl
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrst vrst 0 2.25
vrst_off rst 0 0
vrstb_off rstb 0 {vdd}
vpre_off pre 0 0
vpreb_off preb 0 {vdd}
cout out 0 1p

* window select: mode joins CS to vint, park holds CS at vrst otherwise
vmode mode_src 0 {slow * vddd}
rmode mode_src mode_l 1k
vpark park_src 0 {(1 - slow) * vddd}
rpark park_src park_l 1k

* the sample switch opens at 50 ns with a 1 ns edge through 2 kOhm
vsmp smp_src 0 pwl(0 {vddd} 50n {vddd} 51n 0)
rsmp smp_src smp_l 2k

* level set through a large resistor, so vint floats on the time scale of the edge
vlevel level 0 {level}
rlevel level vint 100meg

.param level = 1.3 slow = 0

.control
set num_threads=1
let levels = vector(7) * 0.2 + 1.05
let steps = vector(14)
let k = 0
foreach window 0 1
  alterparam slow = $window
  foreach value 1.05 1.25 1.45 1.65 1.85 2.05 2.25
    alterparam level = $value
    reset
    tran 0.1n 300n
    meas tran hold_before find v(hold) at = 45n
    meas tran hold_after find v(hold) at = 290n
    let steps[k] = 1000 * (hold_after - hold_before)
    let k = k + 1
  end
end
let fast = steps[0,6]
let slow_steps = steps[7,13]

* end-point lines over the range, against 1 V of full scale
let line_fast = fast[0] + (fast[6] - fast[0]) * (levels - 1.05) / 1.2
let line_slow = slow_steps[0] + (slow_steps[6] - slow_steps[0]) * (levels - 1.05) / 1.2
let step_inl_fast_pct = 0.1 * vecmax(abs(fast - line_fast))
let step_inl_slow_pct = 0.1 * vecmax(abs(slow_steps - line_slow))
let step_gain_diff_pct = 0.1 * abs((slow_steps[6] - slow_steps[0]) - (fast[6] - fast[0])) / 1.2
let step_dark_fast_mv = fast[6]
let step_dark_slow_mv = slow_steps[6]
print step_inl_fast_pct step_inl_slow_pct step_gain_diff_pct step_dark_fast_mv step_dark_slow_mv
print steps > steps.txt
.endc
.end
