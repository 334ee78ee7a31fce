* haibdi sequencer in d_cosim driving five level shifters, tt

* Run from the project root after make build/haibdi_seq.vvp build/lvl.spice:
*   ngspice -b tests/cases/seq_lvl_smoke.sp
* The sequencer path below is relative to the working folder.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/lvl.spice
.include spice/seq_bridge.spice
.model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["build/haibdi_seq.vvp"]

.param vdd=3.3 vddd=1.8
.temp 27

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock, reset and speed through 1 kOhm
* speed rises in the first fast line and falls in the slow line that follows.
vclk clk_s 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vrst rst_n_s 0 pwl(0 0 200n 0 201n {vddd})
vspeed speed_s 0 pwl(0 0 5u 0 5.001u {vddd} 40u {vddd} 40.001u 0)
rclk clk_s clk 1k
rrstn rst_n_s rst_n 1k
rspeed speed_s speed 1k
cclk clk 0 20f
crstn rst_n 0 20f
cspeed speed 0 20f

xseq vddd 0 clk rst_n speed rst_sw pre_sw smp_sw mode_sw park_sw valid haibdi_seq_cell
cvalid valid 0 50f

* switch drivers, each loaded by its switch and wiring
xrst vdd vddd 0 rst_sw rst_o rst_ob lvl
xpre vdd vddd 0 pre_sw pre_o pre_ob lvl
xsmp vdd vddd 0 smp_sw smp_o smp_ob lvl
xmode vdd vddd 0 mode_sw mode_o mode_ob lvl
xpark vdd vddd 0 park_sw park_o park_ob lvl
crst_o rst_o 0 40f
crst_ob rst_ob 0 40f
cpre_o pre_o 0 40f
cpre_ob pre_ob 0 40f
csmp_o smp_o 0 40f
csmp_ob smp_ob 0 40f
cmode_o mode_o 0 40f
cmode_ob mode_ob 0 40f
cpark_o park_o 0 40f
cpark_ob park_ob 0 40f

.control
set num_threads=1
save rst_o pre_o pre_ob smp_o mode_o park_o valid

* A 10 ns step caps the timestep there, which keeps the edges within 1 ns and the run near 30 s.
tran 10n 92u

* window starts and sample openings, at the level shifter outputs
meas tran start1 when v(rst_o)=1.65 fall=1
meas tran start2 when v(rst_o)=1.65 fall=2
meas tran start3 when v(rst_o)=1.65 fall=3
meas tran open1 when v(smp_o)=1.65 fall=1
meas tran open2 when v(smp_o)=1.65 fall=2
meas tran open3 when v(smp_o)=1.65 fall=3
meas tran close1 when v(rst_o)=1.65 rise=1 td=1u

* pre-charge
meas tran pre_rise1 when v(pre_o)=1.65 rise=1
meas tran pre_fall1 when v(pre_o)=1.65 fall=1
meas tran pre_rise2 when v(pre_o)=1.65 rise=2
meas tran preb_fall1 when v(pre_ob)=1.65 fall=1
meas tran preb_rise1 when v(pre_ob)=1.65 rise=1
meas tran smp_close1 when v(smp_o)=1.65 rise=1

* mode change, fast to slow and back
meas tran park_off when v(park_o)=1.65 fall=1
meas tran mode_on when v(mode_o)=1.65 rise=1
meas tran mode_off when v(mode_o)=1.65 fall=1
meas tran park_on when v(park_o)=1.65 rise=1 td=20u

* valid on the 1.8 V port
meas tran valid_rise1 when v(valid)=0.9 rise=1
meas tran valid_fall1 when v(valid)=0.9 fall=1

let us = 1e6
let ns = 1e9
let fast_window_us = (open1 - start1) * us
let slow_window_us = (open2 - start2) * us
let fast_window_after_us = (open3 - start3) * us
let fast_line_us = (start2 - start1) * us
let slow_line_us = (start3 - start2) * us
let pre_width_ns = (pre_fall1 - pre_rise1) * ns
let preb_width_ns = (preb_rise1 - preb_fall1) * ns
let pre_fast_at_us = (pre_rise1 - start1) * us
let pre_slow_at_us = (pre_rise2 - start2) * us
let pre_to_sample_ns = (smp_close1 - pre_fall1) * ns
let sample_to_reset_ns = (close1 - open1) * ns
let park_off_at_us = (park_off - start1) * us
let mode_on_at_us = (mode_on - start1) * us
let mode_off_at_us = (mode_off - start2) * us
let park_on_at_us = (park_on - start2) * us
let valid_after_sample_us = (valid_rise1 - open1) * us
let valid_end_at_us = (valid_fall1 - start2) * us
print fast_window_us slow_window_us fast_window_after_us fast_line_us slow_line_us
print pre_width_ns preb_width_ns pre_fast_at_us pre_slow_at_us pre_to_sample_ns sample_to_reset_ns
print park_off_at_us mode_on_at_us mode_off_at_us park_on_at_us
print valid_after_sample_us valid_end_at_us
rusage time
.endc
.end
