* overrange: a dark line after a line at twice full scale, hot and cold, in the 10 us window

.include "$ROOT/spice/haibdi.spice"
.include "$ROOT/spice/seq_bridge.spice"
.model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/haibdi_seq.vvp"]

.include "$ROOT/benches/channel_bench.spice"

* 10 us window throughout
vspeed speed_src 0 0

* lines: 0 and 1 dark, 2 full scale, 3 dark, 4 hot at +40 nA, 5 dark, 6 cold at -40 nA, 7 dark
vdt dtk 0 pwl(0 0 {t0 + 20.8u - 150n} 0 {t0 + 20.8u - 130n} {dt_fs} {t0 + 31.2u - 150n} {dt_fs}
+ {t0 + 31.2u - 130n} 0 {t0 + 41.6u - 150n} 0 {t0 + 41.6u - 130n} {dt_hot} {t0 + 52u - 150n} {dt_hot}
+ {t0 + 52u - 130n} 0 {t0 + 62.4u - 150n} 0 {t0 + 62.4u - 130n} {dt_cold} {t0 + 72.8u - 150n} {dt_cold}
+ {t0 + 72.8u - 130n} 0)

* 20 nA, +40 nA and -40 nA of ideal difference current
.param dt_fs = 0.126078 dt_hot = 0.251155 dt_cold = -0.255206
.csparam t_stop = {t0 + 90u}

.control
set num_threads=1
save v(out) v(xdut.vint) v(xdut.xcore.gn) v(xdut.xcore.gp) v(det_a) v(det_b) v(xdut.hold)
save v(xdut.xcore.xfe.xn) v(xdut.xcore.xfe.xp) v(xdut.xcore.xfe.xclamp.oh) v(xdut.xcore.xfe.xclamp.oc)
tran 50n $&t_stop uic
let t_ref = t0 + 26.3u
let t_fs = t0 + 36.7u
let t_after_fs = t0 + 47.1u
let t_hot = t0 + 67.9u
let t_cold = t0 + 88.7u
meas tran or_ref_dark_out find v(out) at = $&t_ref
meas tran or_fs_out find v(out) at = $&t_fs
meas tran or_fs_dark_out find v(out) at = $&t_after_fs
meas tran or_hot_dark_out find v(out) at = $&t_hot
meas tran or_cold_dark_out find v(out) at = $&t_cold
let or_full_scale_v = or_ref_dark_out - or_fs_out
print or_full_scale_v
* how far the injection gates and detector nodes swing during the overrange lines
let t_hot_line = t0 + 41.6u
let t_hot_end = t0 + 52u
let t_cold_line = t0 + 62.4u
let t_cold_end = t0 + 72.8u
meas tran or_gn_max max v(xdut.xcore.gn) from = $&t_hot_line to = $&t_hot_end
meas tran or_det_a_min min v(det_a) from = $&t_hot_line to = $&t_hot_end
meas tran or_gp_min min v(xdut.xcore.gp) from = $&t_cold_line to = $&t_cold_end
meas tran or_det_b_max max v(det_b) from = $&t_cold_line to = $&t_cold_end
meas tran or_hot_clamp_max max v(xdut.xcore.xfe.xclamp.oh) from = $&t_hot_line to = $&t_hot_end
meas tran or_cold_clamp_min min v(xdut.xcore.xfe.xclamp.oc) from = $&t_cold_line to = $&t_cold_end

* Where the following dark line picks up its error. Each line below is compared with a dark
* line after a dark line: the cascode sources just before the reset, the detector nodes as
* the next window opens, vint just before the hold joins it, and the hold's lift when its
* pre-charge lets go. The lines start at t0 plus multiples of 10.4 us.
let t_dark_end = t0 + 10.4u - 350n
let t_hot_last = t0 + 52u - 350n
let t_cold_last = t0 + 72.8u - 350n
meas tran xn_dark find v(xdut.xcore.xfe.xn) at = $&t_dark_end
meas tran xn_hot find v(xdut.xcore.xfe.xn) at = $&t_hot_last
meas tran xp_dark find v(xdut.xcore.xfe.xp) at = $&t_dark_end
meas tran xp_cold find v(xdut.xcore.xfe.xp) at = $&t_cold_last
let or_hot_xn_mv = 1000 * (xn_hot - xn_dark)
let or_cold_xp_mv = 1000 * (xp_cold - xp_dark)
let t_ref_open = t0 + 10.4u
let t_hot_open = t0 + 52u
let t_cold_open = t0 + 72.8u
meas tran det_a_ref find v(det_a) at = $&t_ref_open
meas tran det_a_hot find v(det_a) at = $&t_hot_open
meas tran det_b_ref find v(det_b) at = $&t_ref_open
meas tran det_b_cold find v(det_b) at = $&t_cold_open
let or_hot_det_a_uv = 1e6 * (det_a_hot - det_a_ref)
let or_cold_det_b_uv = 1e6 * (det_b_cold - det_b_ref)
let t_ref_join = t0 + 10.4u + 6.25u
let t_hot_join = t0 + 52u + 6.25u
let t_cold_join = t0 + 72.8u + 6.25u
let t_ref_lift = t0 + 10.4u + 6.4u
let t_hot_lift = t0 + 52u + 6.4u
let t_cold_lift = t0 + 72.8u + 6.4u
meas tran vint_ref find v(xdut.vint) at = $&t_ref_join
meas tran vint_hot find v(xdut.vint) at = $&t_hot_join
meas tran vint_cold find v(xdut.vint) at = $&t_cold_join
meas tran hold_ref find v(xdut.hold) at = $&t_ref_lift
meas tran hold_hot find v(xdut.hold) at = $&t_hot_lift
meas tran hold_cold find v(xdut.hold) at = $&t_cold_lift
let or_hot_vint_mv = 1000 * (vint_hot - vint_ref)
let or_cold_vint_mv = 1000 * (vint_cold - vint_ref)
let or_hot_lift_mv = 1000 * (hold_hot - hold_ref)
let or_cold_lift_mv = 1000 * (hold_cold - hold_ref)
print or_hot_xn_mv or_cold_xp_mv or_hot_det_a_uv or_cold_det_b_uv
print or_hot_vint_mv or_cold_vint_mv or_hot_lift_mv or_cold_lift_mv
.endc
.end
