# haibdi_seq onto sky130_fd_sc_hd, run as: LIBERTY=... NETLIST=... yosys -c scripts/synth_seq.tcl
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# Cells with their own power pins, probes and delay cells stay out of the map.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}

# read
read_liberty -lib $liberty
read_slang rtl/haibdi_seq.sv
hierarchy -check -top haibdi_seq

# generic synthesis
synth -top haibdi_seq -flatten

# technology map
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# ties and port buffers
# An output that is a constant or another port's net gets a cell of its own, because a
# subcircuit cannot give one node two port names.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# checks and netlist
check -assert
stat -liberty $liberty
write_json $netlist
