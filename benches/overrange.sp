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
save v(out) v(xdut.vint) v(xdut.xcore.gn) v(xdut.xcore.gp) v(det_a) v(det_b)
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
.endc
.end
