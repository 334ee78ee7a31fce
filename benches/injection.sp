* injection: active-side efficiency at DC for a small detector step, integration node held at 1.00 V

* Efficiency is the change of MNI's drain current over the ideal change vref_a x dG,
* so a loop that loses its gain reads low instead of 1 by construction.

.include spice/frontend.spice

xfe vdd vss det_a det_b gn gp gn gp vint vref_a vref_b vbn frontend
vvss vss 0 0
vvdd vdd 0 {vdd}
rref_a vref_a_src vref_a 1k
vref_a vref_a_src 0 0.5
rref_b vref_b_src vref_b 1k
vref_b vref_b_src 0 2.9
vblind vblind 0 3.4
bdet_a det_a 0 i = v(det_a) / (100k * (1 - 0.0316 * {dt}))
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
* MNI's drain current is measured in the holding source
* 1.00 V lies under the lowest vint the frame testbench reaches at any corner
vint vint_meas 0 1.0
vimeas vint_meas vint 0

* a step of about 2 nA
.param dt=0 dt_step=0.0126
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
alterparam dt = 0
reset
op
let id_dark = i(vimeas)
set id_dark_value = $&id_dark
alterparam dt = 0.0126
reset
op
let g_dark = 1 / 100k
let g_step = 1 / (100k * (1 - 0.0316 * 0.0126))
let efficiency = (i(vimeas) - $id_dark_value) / (0.5 * (g_step - g_dark))
print efficiency
.endc
.end
