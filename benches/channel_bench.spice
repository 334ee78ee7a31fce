* haibdi testbench fixture: the channel with its supplies, references, clock and detectors

* The including deck drives the active detector's temperature step on node dtk (in K)
* and the speed pin on node speed_src, and defines the sequencer's d_cosim model.

xdut vdd vddd vss det_a det_b vref_a vref_b vrst clk rst_n speed out valid haibdi

* supplies and references through source impedances
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
rref_a vref_a_src vref_a 1k
vref_a vref_a_src 0 0.5
rref_b vref_b_src vref_b 1k
vref_b vref_b_src 0 2.9
rrst vrst_meas vrst 1k
vrst_meas vrst_src vrst_meas 0
vrst vrst_src 0 2.25

* 10 MHz clock from t_clock, and logic inputs with real edges and source resistance
vclk clk_src 0 pulse(0 {vddd} {t_clock + 50n} 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst_n rst_n_src 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vddd})
rrst_n rst_n_src rst_n 1k
rspeed speed_src speed 1k

* detectors, column loads and output load
bdet_a det_a 0 i = v(det_a) / (100k * (1 - 0.0316 * v(dtk)))
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
cout out 0 1p

* Dark-current null, as the column trim would do it: while the integrator is held in
* reset, a servo moves vblind until no current flows in the reset switch, then holds.
bblind vblind 0 v = 3.4 + v(trim)
btrim 0 trim i = (time < {t_null}) ? 1.0 * i(vrst_meas) : 0
ctrim trim 0 10p

.param t_release = 20u t_null = 19u
* A deck that sets t_clock after this file holds the clock still until then.
.param t_clock = 0
* first window opens three clock edges after the release
.param t0 = {t_release + 250n}
.csparam t0 = {t0}
