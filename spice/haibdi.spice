* haibdi column readout channel

* The testbench includes one definition of the sequencer haibdi_seq_cell: in standard
* cells (spice/seq_gates.spice) or in Icarus through d_cosim (spice/seq_bridge.spice).
.include "$ROOT/spice/frontend.spice"

.subckt haibdi vdd vddd vss det_a det_b vref_a vref_b vrst clk rst_n speed out valid
xcore vdd vddd vss det_a det_b vref_a vref_b vrst vint hold out rst_l pre_l smp_l mode_l park_l haibdi_core
xseq vddd vss clk rst_n speed rst_l pre_l smp_l mode_l park_l valid haibdi_seq_cell
.ends haibdi

* Everything but the sequencer, so that a testbench can hold the switches still and
* reach vint and the hold.
.subckt haibdi_core vdd vddd vss det_a det_b vref_a vref_b vrst vint hold out rst_l pre_l smp_l mode_l park_l

* front end and integrator
xfe vdd vss det_a det_b gn gp gn gp vint vref_a vref_b vbn frontend
xcint vint cs hold vss cint
xintg vdd vss vint cs vrst rst rstb mode modeb park parkb intg
xsh vdd vss vint hold vrst smp smpb pre preb sh
xsf vdd vss hold out vbn sf

* switch drivers
xlvl_rst vdd vddd vss rst_l rst rstb lvl
xlvl_pre vdd vddd vss pre_l pre preb lvl
xlvl_smp vdd vddd vss smp_l smp smpb lvl
xlvl_mode vdd vddd vss mode_l mode modeb lvl
xlvl_park vdd vddd vss park_l park parkb lvl

* Non-MIM capacitance on the integration and hold nodes at tt, cell by cell, from an ac
* run at 10 kHz with each cell alone in the 10 us window (a one-off deck on de39797, not
* kept), inj and the OTAs from their extraction and cint's wiring from extractions of
* copies with other unit counts (6d4df21). Figures at 1.04, 1.65 and 2.25 V:
*   vint  front end (inj's stacks and wiring, the clamps' sense gates, the loops' load)
*         11.2, 9.4 and 9.7 fF; intg (reset PMOS, mode gate) 1.6 fF; sh (sample gate)
*         0.55 fF; cint wiring that does not scale with the units 0.92 fF; wire 1.5 fF
*   hold  sh (sample and pre-charge switches) 0.82 fF; sf (the shifter's gate) 0.15,
*         0.08 and 0.07 fF; cint wiring 0.90 fF; wire 0.5 fF
* Together 18.0, 16.3 and 16.6 fF against the 17 fF budget, 19.6 fF at 1.04 V at ss_cold,
* where the loops' load rises. cint adds about 1.5 fF of metal over each unit's plate,
* which scales with the unit count and so moves both windows alike.

* estimated wire loads between cells, 0.1 fF/um; the wiring inside the drawn cells
* (inj, cint, ota_n, ota_p) comes from their extraction
cw_vint vint vss 1.5f
cw_hold hold vss 0.5f
cw_cs cs vss 1f
cw_out out vss 10f
cw_vrst vrst vss 20f
cw_rst rst vss 5f
cw_rstb rstb vss 5f
cw_pre pre vss 5f
cw_preb preb vss 5f
cw_smp smp vss 5f
cw_smpb smpb vss 5f
cw_mode mode vss 5f
cw_modeb modeb vss 5f
cw_park park vss 5f
cw_parkb parkb vss 5f
cw_rst_l rst_l vss 3f
cw_pre_l pre_l vss 3f
cw_smp_l smp_l vss 3f
cw_mode_l mode_l vss 3f
cw_park_l park_l vss 3f

.ends haibdi_core
