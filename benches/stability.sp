* stability: loop gain of both injection loops, broken at the OTA outputs

.include spice/frontend.spice

* loops opened at the injection gates: closed at DC through the inductors
lbrk_n gn_ota gn 1g
cinj_n gn inj_n 1
vinj_n inj_n 0 dc 0 ac {ac_n}
lbrk_p gp_ota gp 1g
cinj_p gp inj_p 1
vinj_p inj_p 0 dc 0 ac {ac_p}

xfe vdd vss det_a det_b gn_ota gp_ota gn gp vint vref_a vref_b vbn frontend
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
vint vint 0 {vint_level}

.param ac_n=1 ac_p=0 vint_level=2.25

.control
set num_threads=1
let pm_n = vector(3)
let pm_p = vector(3)
* both loops at the first level (vint 2.25 V) go to files for the datasheet plot
set wr_singlescale
set wr_vecnames
let k = 0
foreach level 2.25 1.04 0.8
  alterparam vint_level = $level
  alterparam ac_n = 1
  alterparam ac_p = 0
  reset
  ac dec 40 1k 1g
  let loop_n = -v(gn_ota) / v(gn)
  meas ac ugf_n when vdb(gn_ota) = 0
  let ph_n = 180 + 180 / pi * cph(loop_n)
  meas ac pm_at_n find ph_n at = ugf_n
  let pm_n[k] = pm_at_n
  if k eq 0
    let gain_active_db = db(loop_n)
    let phase_active_deg = 180 / pi * cph(loop_n)
    wrdata loop_active.txt gain_active_db phase_active_deg
  end
  alterparam ac_n = 0
  alterparam ac_p = 1
  reset
  ac dec 40 1k 1g
  let loop_p = -v(gp_ota) / v(gp)
  meas ac ugf_p when vdb(gp_ota) = 0
  let ph_p = 180 + 180 / pi * cph(loop_p)
  meas ac pm_at_p find ph_p at = ugf_p
  let pm_p[k] = pm_at_p
  if k eq 0
    let gain_blind_db = db(loop_p)
    let phase_blind_deg = 180 / pi * cph(loop_p)
    wrdata loop_blind.txt gain_blind_db phase_blind_deg
  end
  let k = k + 1
end
let phase_margin_active_deg = vecmin(pm_n)
let phase_margin_blind_deg = vecmin(pm_p)
print phase_margin_active_deg phase_margin_blind_deg
.endc
.end
