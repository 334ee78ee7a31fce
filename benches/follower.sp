* follower: held level against output, hold swept over and beyond the working range

* The highest hold level at which the follower keeps 90 % of its mid-range gain must
* clear vrst, the dark level, so its current source never leaves saturation.

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xdut vdd vss hold out vbn sf
vvss vss 0 0
vvdd vdd 0 {vdd}
vhold hold 0 1.3
cout out 0 1p

.control
set num_threads=1
dc vhold 0.6 2.9 0.01
let gain = deriv(v(out))
let vsg = v(out) - v(hold)
meas dc vsg_dark_v find vsg at = 2.25
meas dc gain_mid find gain at = 1.3
let gain_edge = 0.9 * gain_mid
meas dc hold_max_v when gain = gain_edge fall = last
meas dc gain_min min gain from = 1.04 to = 2.25
print vsg_dark_v gain_mid gain_min hold_max_v
.endc
.end
