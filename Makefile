# haibdi build, benches and plots

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/%.spice)

.PHONY: all netlists clean
all: netlists $(BUILD)/haibdi_seq.vvp

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder, and runs started
# together can cut a netlist short unless undo is kept in memory
$(BUILD)/%.spice: cells/%.sch | $(BUILD)
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut short"; rm -f $@; exit 1; }

# sequencer for d_cosim: ivlng wants exactly one top module
$(BUILD)/haibdi_seq.vvp: rtl/haibdi_seq.sv | $(BUILD)
	iverilog -g2012 -s haibdi_seq -o $@ $<

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
