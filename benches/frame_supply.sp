* frame supply: the channel with its sequencer as the kit's 1.8 V cells, to the end of the first line

* The logic's current at transistor level, for the supply row. A clock cycle of the cells
* takes several seconds to simulate, so this deck stops after the first line, and the frame
* testbench (benches/frame.sp, on d_cosim) gives everything else; scripts/frame_bench.py
* runs both.
.include "$ROOT/spice/haibdi.spice"
.include "$ROOT/spice/seq_gates.spice"
.include "$ROOT/benches/channel_bench.spice"

* The sequencer is held in reset until t_release and switches nothing before it, so the
* clock starts two cycles before the release.
.param t_clock = {t_release - 200n}

* dark lines in the 10 us window
vspeed speed_src 0 0
vdt dtk 0 0

.csparam t_stop = {t0 + 10.7u}

.control
set num_threads=1
save i(vvdd) i(vvddd) v(xdut.rst_l) v(xdut.pre_l) v(xdut.smp_l) v(valid)
tran 50n $&t_stop uic
let t_line = t0 + 10.4u
let isup = -(i(vvdd) + i(vvddd))
let isup_vddd = -i(vvddd)
meas tran supply_a avg isup from = $&t0 to = $&t_line
meas tran supply_vddd_a avg isup_vddd from = $&t0 to = $&t_line
let supply_ua = supply_a * 1e6
let supply_vddd_ua = supply_vddd_a * 1e6
print supply_ua supply_vddd_ua
* the first line's switch edges from two cycles before it, for the comparison with the
* sequencer on d_cosim (0.9 V lies inside every corner's logic swing; the edges last a
* nanosecond)
let t_edges = t0 - 200n
meas tran edge_rst_open when v(xdut.rst_l) = 0.9 fall = 1 td = $&t_edges
meas tran edge_pre_close when v(xdut.pre_l) = 0.9 rise = 1 td = $&t_edges
meas tran edge_pre_open when v(xdut.pre_l) = 0.9 fall = 1 td = $&t_edges
meas tran edge_smp_close when v(xdut.smp_l) = 0.9 rise = 1 td = $&t_edges
meas tran edge_smp_open when v(xdut.smp_l) = 0.9 fall = 1 td = $&t_edges
meas tran edge_rst_close when v(xdut.rst_l) = 0.9 rise = 1 td = $&t_edges
meas tran edge_valid_rise when v(valid) = 0.9 rise = 1 td = $&t_edges
.endc
.end
