* clamp: current of the vint clamps over the working range, and where they take hold

* The front end runs with vint swept by the bench. The clamp cell reaches vint through
* its own meter, so only its current is counted: the clamp sources and the sense gates.

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xota_n vdd vss vref_a det_a gn vbp vbpc vbn vbnc ota_n
xota_p vdd vss vref_b det_b gp vbn vbnc ota_p
xinj vss det_a det_b gn gp vcn vcp vint inj
xclamp vdd vss det_a gp vclamp vcn vcp vbp vbn clamp
vmeter vint vclamp 0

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
* vint ramps across the whole range at 2.1 V/s. A DC sweep needed dynamic gmin stepping
* at every point and its thresholds moved with its step; at this rate the figures agree
* with a sweep in 10 mV steps and a ramp ten times faster reads 0.4 pA apart.
vint vint 0 pwl(0 0.45 1 2.55)

.control
set num_threads=1
tran 1m 1
let clamp_pa = i(vmeter) * 1e12
let vramp = v(vint)
meas tran t_bottom when vramp = 1.04
meas tran t_top when vramp = 2.25
meas tran clamp_bottom_pa find clamp_pa at = $&t_bottom
meas tran clamp_top_pa find clamp_pa at = $&t_top
let leak_change_pa = abs(clamp_top_pa - clamp_bottom_pa)
* where the clamps carry 1 nA, the first crossing from each end of the ramp
meas tran t_low when clamp_pa = -1000 cross = last
meas tran t_high when clamp_pa = 1000 cross = 1
meas tran low_threshold_v find vramp at = $&t_low
meas tran high_threshold_v find vramp at = $&t_high
print clamp_bottom_pa clamp_top_pa leak_change_pa low_threshold_v high_threshold_v
.endc
.end
