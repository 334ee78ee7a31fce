* cap: capacitance that the injection cell puts on vint, each side at 5 uA from its detector node

* Each injection gate is servoed to 5 uA at DC through a large inductor and held at AC by a
* large capacitor, and the cascode gates come from the clamp cell as in the channel. The
* clamp's own gates on vint sit on a separate source, so the figure is the drain side of MNC
* and MPC with their wiring. It is read at 0.8 V and 2.4 V and the larger is kept.

.include "$ROOT/build/bias.spice"
.include "$ROOT/build/clamp.spice"

xdut vss det_a det_b gn gp vcn vcp vint xn xp inj
xbias vdd vss vbp vbpc vbn vbnc bias
xclamp vdd vss gn gp vclamp xn xp vcn vcp vbp clamp
vvss vss 0 0
vvdd vdd 0 {vdd}
vdet_a det_a 0 0.5
vdet_b det_b 0 2.9
vint vint 0 dc {vint_level} ac 1
vclamp vclamp 0 1.65

* gate servos, limited so that the operating point search stays in range
bsrv_n srv_n 0 v = max(0.6, min(2.6, 1.2 + 1e8 * (5u - i(vdet_a))))
lsrv_n srv_n gn 1g
cgn gn 0 1
bsrv_p srv_p 0 v = max(0.6, min(2.8, 1.6 - 1e8 * (5u + i(vdet_b))))
lsrv_p srv_p gp 1g
cgp gp 0 1

.include "$ROOT/benches/cascode_probes.spice"
btemp tc 0 v = temper

.param vint_level = 0.8
.nodeset v(gn)=1.4 v(gp)=1.95

.control
set num_threads=1
let cap = vector(2)
let xn_kt = vector(4)
let xp_kt = vector(4)
let xn_mv = vector(4)
let xp_mv = vector(4)
let n_sat = vector(4)
let n_margin = vector(4)
let p_sat = vector(4)
let p_margin = vector(4)
let j = 0
let k = 0
foreach level 0.8 1.04 2.25 2.4
  alterparam vint_level = $level
  reset
  op
  let kt = 8.617e-5 * (273.15 + v(tc))
  let xn_mv[j] = 1000 * (v(xn) - v(det_a))
  let xn_kt[j] = (v(xn) - v(det_a)) / kt
  let xp_mv[j] = 1000 * (v(det_b) - v(xp))
  let xp_kt[j] = (v(det_b) - v(xp)) / kt
  let n_sat[j] = abs(@m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let n_margin[j] = abs(@m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[vds]) - n_sat[j]
  let p_sat[j] = abs(@m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let p_margin[j] = abs(@m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[vds]) - p_sat[j]
  let id_a = i(vdet_a)
  let id_b = -i(vdet_b)
  print id_a id_b
  if j = 0 | j = 3
    ac lin 1 1meg 1meg
    let cap[k] = -imag(i(vint)) / (2 * pi * 1meg) * 1e15
    let k = k + 1
  end
  let j = j + 1
end

* drain levels and cascode margins at vint 0.8, 1.04, 2.25 and 2.4 V
let xn_over_det_a_kt_080 = xn_kt[0]
let xn_over_det_a_kt_104 = xn_kt[1]
let xn_over_det_a_kt_225 = xn_kt[2]
let xn_over_det_a_kt_240 = xn_kt[3]
let xn_over_det_a_mv_080 = xn_mv[0]
let xn_over_det_a_mv_240 = xn_mv[3]
let det_b_over_xp_mv_080 = xp_mv[0]
let det_b_over_xp_mv_104 = xp_mv[1]
let det_b_over_xp_mv_225 = xp_mv[2]
let det_b_over_xp_mv_240 = xp_mv[3]
let det_b_over_xp_kt_240 = xp_kt[3]
let mnc_vdsat_080 = n_sat[0]
let mnc_vdsat_104 = n_sat[1]
let mnc_vdsat_225 = n_sat[2]
let mnc_vdsat_240 = n_sat[3]
let mpc_vdsat_080 = p_sat[0]
let mpc_vdsat_104 = p_sat[1]
let mpc_vdsat_225 = p_sat[2]
let mnc_margin_080 = n_margin[0]
let mnc_margin_104 = n_margin[1]
let mnc_margin_225 = n_margin[2]
let mnc_margin_240 = n_margin[3]
let mpc_vdsat_240 = p_sat[3]
let mpc_margin_080 = p_margin[0]
let mpc_margin_104 = p_margin[1]
let mpc_margin_225 = p_margin[2]
let mpc_margin_240 = p_margin[3]
print xn_over_det_a_kt_080 xn_over_det_a_kt_104 xn_over_det_a_kt_225 xn_over_det_a_kt_240
print xn_over_det_a_mv_080 xn_over_det_a_mv_240
print det_b_over_xp_mv_080 det_b_over_xp_mv_104 det_b_over_xp_mv_225 det_b_over_xp_mv_240 det_b_over_xp_kt_240
print mnc_vdsat_080 mnc_vdsat_104 mnc_vdsat_225 mnc_vdsat_240
print mnc_margin_080 mnc_margin_104 mnc_margin_225 mnc_margin_240
print mpc_vdsat_080 mpc_vdsat_104 mpc_vdsat_225 mpc_vdsat_240
print mpc_margin_080 mpc_margin_104 mpc_margin_225 mpc_margin_240

let vint_ff_low = cap[0]
let vint_ff_high = cap[1]
let vint_ff = vecmax(cap)
print vint_ff_low vint_ff_high vint_ff
.endc
.end
