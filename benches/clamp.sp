* clamp: current of the vint clamps over the working range, and where they take hold

* The front end runs with vint swept by the bench. The clamp cell reaches vint through
* its own meter, so only its current is counted: the clamp sources and the sense gates.

.include "$ROOT/build/bias.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xota_n vdd vss vref_a det_a gn vbp vbpc vbn vbnc ota_n
xota_p vdd vss vref_b det_b gp vbp vbpc vbn vbnc ota_p
xinj vss det_a det_b gn gp vcn vcp vint inj
xclamp vdd vss det_a gp vclamp vcn vcp vbp vbn clamp
vmeter vint vclamp 0

vvss vss 0 0
vvdd vdd 0 {vdd}
rref_a vref_a_src vref_a 1k
vref_a vref_a_src 0 0.5
rref_b vref_b_src vref_b 1k
vref_b vref_b_src 0 2.5
vblind vblind 0 3.0
bdet_a det_a 0 i = v(det_a) / 100k
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
vint vint 0 1.3

.control
set num_threads=1
dc vint 0.45 2.55 0.005
let clamp_pa = i(vmeter) * 1e12
meas dc clamp_bottom_pa find clamp_pa at = 0.85
meas dc clamp_top_pa find clamp_pa at = 2.05
let leak_change_pa = abs(clamp_top_pa - clamp_bottom_pa)
* where the clamps carry 1 nA, the first crossing from each end of the sweep
meas dc low_threshold_v when clamp_pa = -1000 cross = last
meas dc high_threshold_v when clamp_pa = 1000 cross = 1
print clamp_bottom_pa clamp_top_pa leak_change_pa low_threshold_v high_threshold_v
.endc
.end
