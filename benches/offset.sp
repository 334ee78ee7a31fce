* offset: detector nodes against their references at DC, before trim

.include spice/frontend.spice

xfe vdd vss det_a det_b gn gp gn gp vint vref_a vref_b vbn frontend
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
* integration node held in mid-range
vint vint 0 1.65

.control
set num_threads=1
op
let active_mv = 1000 * (v(det_a) - v(vref_a))
let blind_mv = 1000 * (v(det_b) - v(vref_b))
print active_mv blind_mv
.endc
.end
