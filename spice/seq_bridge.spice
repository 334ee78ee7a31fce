* haibdi_seq in Icarus through d_cosim, with 1.8 V bridges

* The including deck must define the model haibdi_seq_cosim, with the path of the
* compiled sequencer, because the path depends on where the deck runs. For example
* .model haibdi_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/haibdi_seq.vvp"]
* Thresholds and levels follow the global parameter vddd, not the vddd port, which
* carries no current here. spice/seq_gates.spice defines the same subcircuit in
* standard cells, for the benches that count the logic's supply current.

.subckt haibdi_seq_cell vddd vss clk rst_n speed rst_sw pre_sw smp_sw mode_sw park_sw valid

* inputs
* Equal thresholds leave no unknown band, so a clock edge never passes through x.
aclkin [%vd(clk vss) %vd(rst_n vss) %vd(speed vss)] [clk_d rst_n_d speed_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* sequencer
aseq [clk_d rst_n_d speed_d] [rst_sw_d pre_sw_d smp_sw_d mode_sw_d park_sw_d valid_d] haibdi_seq_cosim

* outputs with gate-like source resistance
aout [rst_sw_d pre_sw_d smp_sw_d mode_sw_d park_sw_d valid_d]
+ [%vd(rst_sw_s vss) %vd(pre_sw_s vss) %vd(smp_sw_s vss) %vd(mode_sw_s vss) %vd(park_sw_s vss) %vd(valid_s vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

rrst rst_sw_s rst_sw 2k
rpre pre_sw_s pre_sw 2k
rsmp smp_sw_s smp_sw 2k
rmode mode_sw_s mode_sw 2k
rpark park_sw_s park_sw 2k
rvalid valid_s valid 2k

.ends haibdi_seq_cell
