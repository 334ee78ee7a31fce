* haibdi front end: bias, both injection loops, cascode biases and vint clamps

* The OTA outputs and the injection gates are separate ports so that the stability
* testbench can open the loops there; the channel ties each pair together.
.subckt frontend vdd vss det_a det_b gn_ota gp_ota gn gp vint vref_a vref_b vbn

xbias vdd vss vbp vbpc vbn vbnc bias
xota_n vdd vss vref_a det_a gn_ota vbp vbpc vbn vbnc ota_n
xota_p vdd vss vref_b det_b gp_ota vbn vbnc ota_p
xinj vss det_a det_b gn gp vcn vcp vint xn xp inj
xclamp vdd vss gn gp vint xn xp vcn vcp vbp clamp

* estimated wire loads, 0.1 fF/um
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 15f
cw_vbn vbn vss 20f
cw_vbnc vbnc vss 15f
cw_gn gn vss 3f
cw_gp gp vss 3f
cw_vcn vcn vss 3f
cw_vcp vcp vss 3f
cw_xn xn vss 2f
cw_xp xp vss 2f
cw_det_a det_a vss 5f
cw_det_b det_b vss 5f

.ends frontend
