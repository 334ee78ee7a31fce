* cap: capacitance that the injection cell puts on vint, each side at 5 uA from its detector node

* Each injection gate is servoed to 5 uA at DC through a large inductor and held at AC
* by a large capacitor, and the cascode gates come from the clamp cell's followers as in
* the channel, so the figure is the drain-side capacitance of MNC and MPC with their
* wiring. It is read at 0.8 V and 2.4 V on vint and the larger is kept.

.include "$ROOT/build/bias.spice"
.include "$ROOT/build/clamp.spice"

xdut vss det_a det_b gn gp vcn vcp vint inj
xbias vdd vss vbp vbpc vbn vbnc bias
xclamp vdd vss det_a gp vclamp vcn vcp vbp vbn clamp
vvss vss 0 0
vvdd vdd 0 {vdd}
vdet_a det_a 0 0.5
vdet_b det_b 0 2.9
vint vint 0 dc {vint_level} ac 1
* the clamp cell's own sense gates are kept off vint, at mid-range
vclamp vclamp 0 1.65

* gate servos
bsrv_n srv_n 0 v = 1.2 + 1e8 * (5u - i(vdet_a))
lsrv_n srv_n gn 1g
cgn gn 0 1
bsrv_p srv_p 0 v = 1.6 - 1e8 * (5u + i(vdet_b))
lsrv_p srv_p gp 1g
cgp gp 0 1

.param vint_level = 0.8
.nodeset v(gn)=1.4 v(gp)=1.4 v(vcn)=1.6 v(vcp)=1.1

.control
set num_threads=1
let cap = vector(2)
let k = 0
foreach level 0.8 2.4
  alterparam vint_level = $level
  reset
  op
  let id_a = i(vdet_a)
  let id_b = -i(vdet_b)
  let xn_v = v(xdut.xn)
  let xp_v = v(xdut.xp)
  print id_a id_b xn_v xp_v
  ac lin 1 1meg 1meg
  let cap[k] = -imag(i(vint)) / (2 * pi * 1meg) * 1e15
  let k = k + 1
end
let vint_ff_low = cap[0]
let vint_ff_high = cap[1]
let vint_ff = vecmax(cap)
print vint_ff_low vint_ff_high vint_ff
.endc
.end
