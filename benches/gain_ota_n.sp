* gain: ota_n open-loop gain at 100 Hz, inputs at 0.50 V, output driving MNI

* The OTA closes its own loop through MNI and the active detector, as in the channel,
* so every node sits at its working level. The gain is the output over the input
* difference for a small signal on the reference.

.include "$ROOT/build/bias.spice"
.include "$ROOT/build/inj.spice"
.include "$ROOT/build/clamp.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xdut vdd vss vref_a det_a gn vbp vbpc vbn vbnc ota_n
xinj vss det_a det_b gn gp vcn vcp vint xn xp inj
xclamp vdd vss gn gp vint xn xp vcn vcp vbp clamp
vvss vss 0 0
vvdd vdd 0 {vdd}
vref_a vref_a 0 dc 0.5 ac 1
bdet_a det_a 0 i = v(det_a) / 100k
cdet_a det_a 0 2p
vint vint 0 1.65
* blind side parked: MPI held off
vgp gp 0 {vdd}
vdet_b det_b 0 2.9

.control
set num_threads=1
op
let out_v = v(gn)
print out_v
ac dec 10 100 1k
let gain = v(gn) / (v(vref_a) - v(det_a))
meas ac dc_gain_db find vdb(gain) at = 100
print dc_gain_db
.endc
.end
