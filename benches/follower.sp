* follower: level shifter and PMOS follower from the hold to out

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xdut vdd_sf vss hold out vbn sf
vvss vss 0 0
vvdd vdd 0 {vdd}
vsupply vdd vdd_sf 0
cout out 0 1p

* full-scale steps for the transient: down at 1 us, back up at 3 us
vhold hold 0 dc 1.65 pwl(0 2.25 1u 2.25 1.01u 1.25 3u 1.25 3.01u 2.25)

* A second copy holds a sample of the previous line on CH, then takes the pre-charge
* to vrst for three cycles from 1 us. The hold floats from 1.3 us, and the sample switch
* would close on it one cycle later. The follower must have settled by the release, or
* the overlap of MLS to out lifts the hold by an amount that depends on that sample.
.param previous = 1.04
vvddd vddd 0 {vddd}
vrst vrst 0 2.25
vprevious vint_pre 0 {previous}
xsh_pre vdd vss vint_pre hold_pre vrst smp smpb pre preb sh
xsf_pre vdd vss hold_pre out_pre vbn sf
xch hold_pre vss sky130_fd_pr__cap_mim_m3_1 W=2.94 L=2.94 MF=3 m=3
cout_pre out_pre 0 1p
xlvl_smp vdd vddd vss smp_l smp smpb lvl
xlvl_pre vdd vddd vss pre_l pre preb lvl
vsmp smp_src 0 pwl(0 {vddd} 0.9u {vddd} 0.901u 0)
rsmp smp_src smp_l 2k
vpre pre_src 0 pwl(0 0 1u 0 1.001u {vddd} 1.3u {vddd} 1.301u 0)
rpre pre_src pre_l 2k

.control
set num_threads=1
let held = vector(2)

* transfer over and beyond the range
dc vhold 0.6 3.1 0.01
let ls = v(xdut.ls)
let supply = 1e6 * i(vsupply)
meas dc vdd_v find v(vdd) at = 2.25
meas dc out_bottom_v find v(out) at = 1.04
meas dc out_dark_v find v(out) at = 2.25
meas dc ls_bottom_v find ls at = 1.04
meas dc ls_dark_v find ls at = 2.25
let chain_gain = (out_dark_v - out_bottom_v) / 1.21
let shifter_gain = (ls_dark_v - ls_bottom_v) / 1.21
let headroom_v = vdd_v - out_dark_v

* deviation from the end-point line, in % of 1 V
let chain_error = abs(v(out) - out_bottom_v - chain_gain * (v(hold) - 1.04))
let shifter_error = abs(ls - ls_bottom_v - shifter_gain * (v(hold) - 1.04))
meas dc chain_error_v max chain_error from = 1.04 to = 2.25
meas dc shifter_error_v max shifter_error from = 1.04 to = 2.25
let chain_line_pct = 100 * chain_error_v
let shifter_line_pct = 100 * shifter_error_v

* where the chain's slope falls to 90 % of mid-range, below and above the range
let slope = deriv(v(out))
meas dc slope_mid find slope at = 1.65
let slope_edge = 0.9 * slope_mid
meas dc hold_low_v when slope = slope_edge rise = 1
meas dc hold_high_v when slope = slope_edge fall = last
meas dc supply_ua max supply from = 1.04 to = 2.25
print chain_gain chain_line_pct shifter_gain shifter_line_pct out_dark_v headroom_v ls_bottom_v
print hold_low_v hold_high_v supply_ua

* saturation margins (VDS less VDSAT) at the bottom and the top of the range
foreach level 1.04 2.25
  alter vhold dc = $level
  op
  let sink_v = @m.xdut.xmk.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmk.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let shifter_v = @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let follower_v = @m.xdut.xmf.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xmf.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let source_v = @m.xdut.xms.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xms.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let shifter_ua = 1e6 * @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[id]
  let follower_ua = 1e6 * @m.xdut.xmf.msky130_fd_pr__pfet_g5v0d10v5[id]
  echo "margins at hold $level V"
  print sink_v shifter_v follower_v source_v shifter_ua follower_ua
end

* full-scale steps on 1 pF, settled to 1 mV of the level 2 us later
tran 1n 5u
meas tran out_low find v(out) at = 2.99u
meas tran out_high find v(out) at = 4.99u
let fall_error = abs(v(out) - out_low)
let rise_error = abs(v(out) - out_high)
meas tran fall_done when fall_error = 1m fall = last from = 1u to = 3u
meas tran rise_done when rise_error = 1m fall = last from = 3u to = 5u
let settle_fall_us = 1e6 * (fall_done - 1u)
let settle_rise_us = 1e6 * (rise_done - 3u)
print settle_fall_us settle_rise_us

* hold after the pre-charge, one cycle after its release, from a full-scale and a dark sample
alterparam previous = 1.04
reset
tran 0.5n 1.5u
meas tran hold_after_full find v(hold_pre) at = 1.4u
let held[0] = hold_after_full
alterparam previous = 2.25
reset
tran 0.5n 1.5u
meas tran hold_after_dark find v(hold_pre) at = 1.4u
let held[1] = hold_after_dark
let lift_dark_mv = 1000 * (held[1] - 2.25)
let lift_memory_mv = 1000 * (held[0] - held[1])
print lift_dark_mv lift_memory_mv
.endc
.end
