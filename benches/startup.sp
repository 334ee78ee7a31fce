* startup: bias and front end from a supply ramp of ramp_us

.include spice/frontend.spice

xfe vdd vss det_a det_b gn gp gn gp vint vref_a vref_b vbn frontend
vvss vss 0 0
vvdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
rref_a vref_a_src vref_a 1k
vref_a vref_a_src 0 0.5
rref_b vref_b_src vref_b 1k
vref_b vref_b_src 0 2.9
* the blind detector's bias comes up with vdd, never ahead of it
vblind vblind 0 pwl(0 0 {ramp_us * 1u} 3.4)
bdet_a det_a 0 i = v(det_a) / 100k
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
* integration node held at the reset level through the reset switch's resistance
rint vint vrst 5k
vrst vrst 0 2.25

.param ramp_us=1
.csparam t_stop={ramp_us * 1u + 100u}
.csparam vdd_final={vdd}
.csparam t_step={ramp_us * 1n + 10n}

.control
set num_threads=1
tran $&t_step $&t_stop uic
let err_a = abs(v(det_a) - v(vref_a))
let err_b = abs(v(det_b) - v(vref_b))
let err = max(err_a, err_b)
let v_90 = 0.9 * vdd_final
meas tran t_supply when v(vdd) = $&v_90 rise = 1
meas tran t_settled when err = 5m fall = last
* nodes that settle before the supply reaches 90% count as settled at that point
let settle_us = max(t_settled - t_supply, 0) * 1e6
print settle_us
.endc
.end
