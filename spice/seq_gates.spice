* haibdi_seq in sky130_fd_sc_hd cells at transistor level (make build/haibdi_seq_gates.spice)

.include "$ROOT/build/haibdi_seq_gates.spice"

* The cells drive the level shifters directly, and their wells share the 1.8 V rails.
.subckt haibdi_seq_cell vddd vss clk rst_n speed rst_sw pre_sw smp_sw mode_sw park_sw valid
xgates vddd vss clk rst_n speed rst_sw pre_sw smp_sw mode_sw park_sw valid haibdi_seq
.ends haibdi_seq_cell

* These options hold for the whole deck. With the default trtol of 7, the first step after
* a clock edge can jump over a flip-flop's switching, and the counter then skips states,
* so we use the trtol of 1 that ngspice takes by itself when d_cosim is in the deck. KLU
* halves the time of a run with the cells' 8000 equations.
.options trtol=1 klu
