* model channel: the transistor channel on the model bench's lines

.include "$ROOT/spice/haibdi.spice"
.include "$ROOT/spice/seq_bridge.spice"
.model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/haibdi_seq.vvp"]
.include "$ROOT/benches/channel_bench.spice"

* speed pin, detector temperature and measurement times from scripts/model_bench.py
.include lines.spice

.control
set num_threads=1
save v(out) v(valid)
tran 50n $&t_stop uic
meas tran out_0 find v(out) at = $&t_out_0
meas tran out_1 find v(out) at = $&t_out_1
meas tran out_2 find v(out) at = $&t_out_2
meas tran out_3 find v(out) at = $&t_out_3
meas tran out_4 find v(out) at = $&t_out_4
meas tran valid_0 find v(valid) at = $&t_out_0
meas tran valid_1 find v(valid) at = $&t_out_1
meas tran valid_2 find v(valid) at = $&t_out_2
meas tran valid_3 find v(valid) at = $&t_out_3
meas tran valid_4 find v(valid) at = $&t_out_4
.endc
.end
