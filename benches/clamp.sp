* clamp: current of the vint clamps over the working range, where they take hold, and their capacitance

* The front end runs with vint ramped by the bench. The hot clamp feeds MNI's drain and the
* cold clamp draws from MPI's drain, which moves the cascodes' current into vint one for one,
* so the clamp cell reaches vint, xn and xp through meters of its own and only its current is
* counted. Positive current is drawn from vint. The clamp's own sense pin follows vint
* through a bench source, which can hold it mid-range while the stacks' limits are read.

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xota_n vdd vss vref_a det_a gn vbp vbpc vbn vbnc ota_n
xota_p vdd vss vref_b det_b gp vbn vbnc ota_p
xinj vss det_a det_b gn gp vcn vcp vint xn xp inj
xclamp vdd vss gn gp vint_clamp xn_clamp xp_clamp vcn vcp vbp clamp
bsense sense 0 v = v(vint) + sense_hold * (1.65 - v(vint))
vmeter sense vint_clamp 0
vmeter_n xn_clamp xn 0
vmeter_p xp_clamp xp 0

vvss vss 0 0
vvdd vdd 0 {vdd}
rref_a vref_a_src vref_a 1k
vref_a vref_a_src 0 0.5
rref_b vref_b_src vref_b 1k
vref_b vref_b_src 0 2.9
vblind vblind 0 3.4
bdet_a det_a 0 i = v(det_a) / 100k
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
* vint ramps from 0.7 V to 2.85 V in 1 s, so the displacement current of a femtofarad is a
* few femtoamperes and the ramp reads as a DC sweep
vint vint 0 dc {vint_level} ac 1 pwl(0 0.7 1 2.85)
.param vint_level = 1.65 sense_hold = 0

* The stacks' limits are read on bench copies of one cascode finger, driven from the cell's
* own nodes, with the clamps held off: the floor is where MNC's drain margin closes, the
* ceiling where MPC's does.
.include "$ROOT/benches/cascode_probes.spice"

.control
set num_threads=1

* capacitance of the clamp cell's own connection to vint, inside the working range
let cap = vector(3)
let k = 0
foreach level 1.04 1.65 2.25
  alterparam vint_level = $level
  reset
  op
  ac lin 1 1meg 1meg
  let cap[k] = imag(i(vmeter)) / (2 * pi * 1meg) * 1e15
  let k = k + 1
end
let clamp_ff = vecmax(cap)
let clamp_ff_104 = cap[0]
let clamp_ff_165 = cap[1]
let clamp_ff_225 = cap[2]
print clamp_ff clamp_ff_104 clamp_ff_165 clamp_ff_225

save i(vmeter) i(vmeter_n) i(vmeter_p) v(vint)
tran 1m 1
let clamp_pa = (i(vmeter) - i(vmeter_n) - i(vmeter_p)) * 1e12
let vramp = v(vint)
meas tran t_bottom when vramp = 1.04
meas tran t_top when vramp = 2.25
meas tran clamp_bottom_pa find clamp_pa at = $&t_bottom
meas tran clamp_top_pa find clamp_pa at = $&t_top
let leak_change_pa = abs(clamp_top_pa - clamp_bottom_pa)

* where the clamps carry 1 nA and 40 nA, the first crossing from each end of the ramp
meas tran t_low when clamp_pa = -1000 cross = last
meas tran t_high when clamp_pa = 1000 cross = 1
meas tran t_low_40 when clamp_pa = -40000 cross = last
meas tran t_high_40 when clamp_pa = 40000 cross = 1
meas tran low_threshold_v find vramp at = $&t_low
meas tran high_threshold_v find vramp at = $&t_high
meas tran low_40na_v find vramp at = $&t_low_40
meas tran high_40na_v find vramp at = $&t_high_40
print clamp_bottom_pa clamp_top_pa leak_change_pa
print low_threshold_v low_40na_v high_threshold_v high_40na_v

* the stacks' limits with the clamps held off; results are kept as variables, because each
* analysis starts a plot of its own
set low_1na = $&low_threshold_v
set low_40na = $&low_40na_v
set high_1na = $&high_threshold_v
set high_40na = $&high_40na_v
alterparam sense_hold = 1
reset
save v(vint) @m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
tran 1m 1
let n_margin = abs(@m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let p_margin = abs(@m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vramp = v(vint)
meas tran t_floor when n_margin = 0 cross = 1
meas tran t_ceiling when p_margin = 0 cross = last
meas tran floor_v find vramp at = $&t_floor
meas tran ceiling_v find vramp at = $&t_ceiling

* room between each clamp and its end of the range, and between each clamp and its stack
let hot_range_mv = 1000 * (1.04 - $low_1na)
let hot_floor_mv = 1000 * ($low_40na - floor_v)
let cold_range_mv = 1000 * ($high_1na - 2.25)
let cold_ceiling_mv = 1000 * (ceiling_v - $high_40na)
print floor_v ceiling_v hot_range_mv hot_floor_mv cold_range_mv cold_ceiling_mv
.endc
.end
