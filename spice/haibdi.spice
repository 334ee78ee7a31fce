* haibdi column readout channel

* The sequencer runs in Icarus through d_cosim. The testbench defines its model:
* .model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/haibdi_seq.vvp"]
.include "$ROOT/spice/seq_bridge.spice"
.include "$ROOT/spice/frontend.spice"

.subckt haibdi vdd vddd vss det_a det_b vref_a vref_b vrst clk rst_n speed out valid

* front end and integrator
xfe vdd vss det_a det_b gn gp gn gp vint vref_a vref_b vbn frontend
xcint vint cs hold vss cint
xintg vdd vss vint cs vrst rst rstb mode modeb park parkb intg
xsh vdd vss vint hold vrst smp smpb pre preb sh
xsf vdd vss hold out vbn sf

* sequencer and switch drivers
xseq vddd vss clk rst_n speed rst_l pre_l smp_l mode_l park_l valid seq_bridge
xlvl_rst vdd vddd vss rst_l rst rstb lvl
xlvl_pre vdd vddd vss pre_l pre preb lvl
xlvl_smp vdd vddd vss smp_l smp smpb lvl
xlvl_mode vdd vddd vss mode_l mode modeb lvl
xlvl_park vdd vddd vss park_l park parkb lvl

* Non-MIM capacitance on the integration and hold nodes at typical, from the devices'
* junction and overlap terms in a one-off operating point at 1.3 V, against a budget of
* 20 fF for both nodes together:
*   vint  MNI (inj M1) 6.9 fF, MPI (inj M2) 4.9 fF, reset gate (intg MRN, MRP) 1.3 fF,
*         mode gate (intg MMN, MMP) 1.3 fF, sample gate (sh MSN, MSP) 1.0 fF,
*         wire 3 fF here and 2 fF in the front end: 20.4 fF
*   hold  sample gate (sh MSN, MSP) 1.0 fF, dummies (sh MDN, MDP) 1.1 fF, pre-charge
*         (sh MPC) 0.3 fF, follower gate (sf MF, mostly overlap to vss) 6.4 fF, wire 1 fF: 9.8 fF
* Together 30 fF, over the allowance. The injection loops add about 5 fF more on vint at
* 1.3 V through their finite bandwidth, rising below 0.8 V where MNI leaves saturation.

* estimated wire loads, 0.1 fF/um
cw_vint vint vss 3f
cw_hold hold vss 1f
cw_cs cs vss 3f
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

.ends haibdi
