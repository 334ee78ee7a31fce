* linearity: whole channel, six levels from 0 to 20 nA in each window

.include "$ROOT/spice/haibdi.spice"
.include "$ROOT/spice/seq_bridge.spice"
.model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/haibdi_seq.vvp"]

.include "$ROOT/benches/channel_bench.spice"

vspeed speed_src 0 pwl(0 0 {t0 + 66u} 0 {t0 + 66u + 1n} {vddd})

* Active detector step of each line (K), changed in the reset phase before its window.
* Lines 1 to 6 are 10 us lines, lines 7 to 12 are 64 us lines, each stepping through
* 0, 4, 8, 12, 16 and 20 nA of ideal difference current.
vdt dtk 0 pwl(0 0 {t0 + 10.4u - 150n} {dt0} {t0 + 10.4u - 130n} {dt0} {t0 + 20.8u - 150n} {dt0} {t0 + 20.8u - 130n} {dt1}
+ {t0 + 31.2u - 150n} {dt1} {t0 + 31.2u - 130n} {dt2} {t0 + 41.6u - 150n} {dt2} {t0 + 41.6u - 130n} {dt3}
+ {t0 + 52u - 150n} {dt3} {t0 + 52u - 130n} {dt4} {t0 + 62.4u - 150n} {dt4} {t0 + 62.4u - 130n} {dt5}
+ {t0 + 72.8u - 150n} {dt5} {t0 + 72.8u - 130n} {dt0} {t0 + 142.2u - 150n} {dt0} {t0 + 142.2u - 130n} {dt1}
+ {t0 + 211.6u - 150n} {dt1} {t0 + 211.6u - 130n} {dt2} {t0 + 281u - 150n} {dt2} {t0 + 281u - 130n} {dt3}
+ {t0 + 350.4u - 150n} {dt3} {t0 + 350.4u - 130n} {dt4} {t0 + 419.8u - 150n} {dt4} {t0 + 419.8u - 130n} {dt5})
.param dt0 = 0 dt1 = 0.025296 dt2 = 0.050552 dt3 = 0.075768 dt4 = 0.100943 dt5 = 0.126078
.csparam dt0_value = {dt0}
.csparam dt1_value = {dt1}
.csparam dt2_value = {dt2}
.csparam dt3_value = {dt3}
.csparam dt4_value = {dt4}
.csparam dt5_value = {dt5}
.csparam t_stop = {t0 + 511u}

.control
set num_threads=1
save v(out)
tran 50n $&t_stop uic
* outputs are read while each sample is held, before the next pre-charge
let t_fast0 = t0 + 26.3u
let t_fast1 = t0 + 36.7u
let t_fast2 = t0 + 47.1u
let t_fast3 = t0 + 57.5u
let t_fast4 = t0 + 67.9u
let t_fast5 = t0 + 78.3u
let t_slow0 = t0 + 162.2u
let t_slow1 = t0 + 231.6u
let t_slow2 = t0 + 301u
let t_slow3 = t0 + 370.4u
let t_slow4 = t0 + 439.8u
let t_slow5 = t0 + 509.2u
meas tran lin_fast_out0 find v(out) at = $&t_fast0
meas tran lin_fast_out1 find v(out) at = $&t_fast1
meas tran lin_fast_out2 find v(out) at = $&t_fast2
meas tran lin_fast_out3 find v(out) at = $&t_fast3
meas tran lin_fast_out4 find v(out) at = $&t_fast4
meas tran lin_fast_out5 find v(out) at = $&t_fast5
meas tran lin_slow_out0 find v(out) at = $&t_slow0
meas tran lin_slow_out1 find v(out) at = $&t_slow1
meas tran lin_slow_out2 find v(out) at = $&t_slow2
meas tran lin_slow_out3 find v(out) at = $&t_slow3
meas tran lin_slow_out4 find v(out) at = $&t_slow4
meas tran lin_slow_out5 find v(out) at = $&t_slow5
let lin_fast_dt0 = dt0_value
print lin_fast_dt0
let lin_fast_dt1 = dt1_value
print lin_fast_dt1
let lin_fast_dt2 = dt2_value
print lin_fast_dt2
let lin_fast_dt3 = dt3_value
print lin_fast_dt3
let lin_fast_dt4 = dt4_value
print lin_fast_dt4
let lin_fast_dt5 = dt5_value
print lin_fast_dt5
let lin_slow_dt0 = dt0_value
print lin_slow_dt0
let lin_slow_dt1 = dt1_value
print lin_slow_dt1
let lin_slow_dt2 = dt2_value
print lin_slow_dt2
let lin_slow_dt3 = dt3_value
print lin_slow_dt3
let lin_slow_dt4 = dt4_value
print lin_slow_dt4
let lin_slow_dt5 = dt5_value
print lin_slow_dt5
.endc
.end
