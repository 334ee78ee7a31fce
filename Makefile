# haibdi build, tests, benches and plots

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := $(BUILD)/signoff

.PHONY: all layouts netlists crossings layout-png setup test test-scripts test-logic signoff check frame overrange clean
all: netlists layouts $(BUILD)/haibdi_seq.vvp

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

# drawn cells: one Magic script each, writing build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layouts: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout script $< wrote no $@"; tail -20 $(BUILD)/layout/$*.log; exit 1; }

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

test: test-scripts test-logic

test-scripts:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test-logic: | $(BUILD)
	iverilog -g2012 -s seq_tb -o $(BUILD)/seq_tb.vvp rtl/haibdi_seq.sv tests/seq_tb.sv
	vvp -n $(BUILD)/seq_tb.vvp | tee $(BUILD)/seq_tb.log
	@grep -q '^failures = 0$$' $(BUILD)/seq_tb.log

# every configuration, whole; the pending list is printed whatever the verdict
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# what CI runs
check: setup all test signoff

# the main job: the frame bench at typical and a plot of a few lines
frame: setup all
	signoff sim signoff/haibdi.toml frame --corner tt
	$(PYTHON) scripts/plot_frame.py $(SIM)/haibdi.sim.frame/spec/frame/tt/frame_wave.txt \
	  doc/frame_tt.png "frame testbench at tt: 10 us lines, then 64 us lines (make frame)"

# dark lines after lines at twice full scale, hot and cold, at tt alone
overrange: setup all
	signoff sim signoff/haibdi.toml overrange --corner tt

# picture of the drawn core for the README, with KLayout's Python module
PYTHON_EXE ?= python3
layout-png: layouts
	$(PYTHON_EXE) scripts/plot_layout.py doc/layout.png $(BUILD)/layout/ota_n.gds \
	  $(BUILD)/layout/ota_p.gds $(BUILD)/layout/inj.gds $(BUILD)/layout/cint.gds

# each block's shortest bench and the channel's linearity at the crossings of the
# specification's ranges; a record for doc/crossings.rst, not part of CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,tt_passives_low,tt_passives_high,ss_cold_passives_low,ff_hot_passives_high
crossings: setup all
	signoff sim crossings/crossings.toml gain_n gain_p cap ratio stability injection startup \
	  noise follower sample linearity --corner $(CROSSINGS) --out $(BUILD)/signoff/crossings -j 8

clean:
	rm -rf $(BUILD)
