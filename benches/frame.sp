* frame: whole channel, dark and full-scale lines in both windows, with a speed change

.include "$ROOT/spice/haibdi.spice"
.include "$ROOT/spice/seq_bridge.spice"
.model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/haibdi_seq.vvp"]

.include "$ROOT/benches/channel_bench.spice"

vspeed speed_src 0 pwl(0 0 {t0 + 25u} 0 {t0 + 25u + 1n} {vddd})

* the active detector warms by dtk (in K) in the full-scale lines
vdt dtk 0 pwl(0 0 {t0 + 20.65u} 0 {t0 + 20.67u} {dt_fs} {t0 + 31.05u} {dt_fs} {t0 + 31.07u} 0
+ {t0 + 98u} 0 {t0 + 98.02u} {dt_fs} {t0 + 168u} {dt_fs} {t0 + 168.02u} 0)

* 20 nA of ideal difference current
.param dt_fs = 0.126078
.csparam t_stop = {t0 + 176u}

.control
set num_threads=1
save v(out) v(xdut.vint) v(xdut.hold) v(valid) i(vvdd) i(vvddd) v(trim) v(xdut.rst_l) v(xdut.pre_l) v(xdut.smp_l)
tran 50n $&t_stop uic
let t_15p9 = t0 + 15.9u
let t_26p3 = t0 + 26.3u
let t_51p2 = t0 + 51.2u
let t_120 = t0 + 120u
let t_175 = t0 + 175u
let t_20p8 = t0 + 20.8u
let t_26p8 = t0 + 26.8u
let t_27 = t0 + 27u
let t_30p8 = t0 + 30.8u
let t_100p6 = t0 + 100.6u
let t_139 = t0 + 139u
let t_139p2 = t0 + 139.2u
let t_164p6 = t0 + 164.6u
let t_10p4 = t0 + 10.4u
meas tran out_dark_0 find v(out) at = $&t_15p9
meas tran out_dark_fast find v(out) at = $&t_26p3
meas tran out_fs_fast find v(out) at = $&t_51p2
meas tran out_dark_slow find v(out) at = $&t_120
meas tran out_fs_slow find v(out) at = $&t_175
let full_scale_fast_v = out_dark_fast - out_fs_fast
let full_scale_slow_v = out_dark_slow - out_fs_slow
meas tran vint_min_before_join_fast min v(xdut.vint) from = $&t_20p8 to = $&t_26p8
meas tran vint_min_after_join_fast min v(xdut.vint) from = $&t_27 to = $&t_30p8
meas tran vint_min_before_join_slow min v(xdut.vint) from = $&t_100p6 to = $&t_139
meas tran vint_min_after_join_slow min v(xdut.vint) from = $&t_139p2 to = $&t_164p6
meas tran trim_v find v(trim) at = $&t0
let trim_mv = 1000 * trim_v
let isup = -(i(vvdd) + i(vvddd))
* over the first line, as benches/frame_supply.sp measures it on the sequencer's cells,
* and over the second
meas tran supply_a avg isup from = $&t0 to = $&t_10p4
meas tran supply_second_a avg isup from = $&t_10p4 to = $&t_20p8
let supply_ua = supply_a * 1e6
let supply_second_ua = supply_second_a * 1e6
print full_scale_fast_v full_scale_slow_v supply_ua supply_second_ua trim_mv
* the first line's switch edges, as benches/frame_supply.sp measures them, from two
* cycles before the line (the bridges raise the reset switch at the start)
let t_edges = t0 - 200n
meas tran edge_rst_open when v(xdut.rst_l) = 0.9 fall = 1 td = $&t_edges
meas tran edge_pre_close when v(xdut.pre_l) = 0.9 rise = 1 td = $&t_edges
meas tran edge_pre_open when v(xdut.pre_l) = 0.9 fall = 1 td = $&t_edges
meas tran edge_smp_close when v(xdut.smp_l) = 0.9 rise = 1 td = $&t_edges
meas tran edge_smp_open when v(xdut.smp_l) = 0.9 fall = 1 td = $&t_edges
meas tran edge_rst_close when v(xdut.rst_l) = 0.9 rise = 1 td = $&t_edges
meas tran edge_valid_rise when v(valid) = 0.9 rise = 1 td = $&t_edges
* waveforms for the frame plot (make frame)
wrdata frame_wave.txt v(out) v(xdut.vint) v(valid)
.endc
.end
