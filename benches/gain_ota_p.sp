* gain: ota_p open-loop gain at 100 Hz, inputs at 2.90 V, output driving MPI

* The OTA closes its own loop through MPI and the blind detector, as in the channel,
* so every node sits at its working level. The gain is the output over the input
* difference for a small signal on the reference.

.include "$ROOT/build/bias.spice"
.include "$ROOT/build/inj.spice"
.include "$ROOT/build/clamp.spice"

xbias vdd vss vbp vbpc vbn vbnc bias
xdut vdd_ota vss vref_b det_b gp vbn vbnc ota_p
xinj vss det_a det_b gn gp vcn vcp vint xn xp inj
xclamp vdd vss gn gp vint xn xp vcn vcp vbp clamp
vvss vss 0 0
vvdd vdd 0 {vdd}
* ota_p's own supply current, its bias included
vota vdd vdd_ota 0
vref_b vref_b 0 dc 2.9 ac 1
vblind vblind 0 3.4
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_b det_b 0 2p
vint vint 0 1.65
* active side parked: MNI held off
vgn gn 0 0
vdet_a det_a 0 0.5

.control
set num_threads=1
op
let out_v = v(gp)
let fold_1_v = v(xdut.f1) - v(vdd)
let fold_2_v = v(xdut.f2) - v(vdd)
let supply_ua = i(vota) * 1e6
print out_v fold_1_v fold_2_v supply_ua

* Print VDS and VDSAT of every MOS device. Once extracted, the cell's devices are
* named by finger, so they are listed whole rather than picked by name.
show m : vds vdsat

ac dec 10 100 1k
let gain = v(gp) / (v(vref_b) - v(det_b))
meas ac dc_gain_db find vdb(gain) at = 100
print dc_gain_db
.endc
.end
