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

.PHONY: all layouts netlists crossings layout-png setup test logic flow model-params records datasheet signoff check frame frame-gates overrange clean
all: netlists layouts $(BUILD)/haibdi_seq.vvp $(BUILD)/haibdi_seq_gates.spice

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

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the logic bench and the reset test, as the bench logic runs them
logic:
	bash scripts/logic_bench.sh

# place and route of the sequencer, figures for the bench flow
flow:
	flow/run_flow.sh

# The logic bench runs the model on the parameters of a model bench run at tt, kept in
# model/typical.args. Renew them after a change that moves the model's figures.
MODEL_RUN ?= $(SIM)/haibdi/spec/model/tt
model-params:
	@test -s $(MODEL_RUN)/params.args || { echo "no model bench run in $(MODEL_RUN)"; exit 1; }
	{ echo "# written by make model-params from the model bench at tt ($(MODEL_RUN))"; \
	  cat $(MODEL_RUN)/params.args; } > model/typical.args

# records too long for CI, on the model with a model bench run's parameters: the transfer
# curve in both windows beside the linearity bench's transistors, and a frame of 480 lines
MODEL_PARAMS ?= $(MODEL_RUN)/params.args
LINEARITY_LOG ?= $(SIM)/haibdi/spec/linearity/tt/run.log
RECORD_LABEL ?= model at tt
records: setup
	$(PYTHON) scripts/model_records.py transfer $(MODEL_PARAMS) doc/model_transfer.txt doc/transfer.png \
	  $(LINEARITY_LOG) "$(RECORD_LABEL)"
	$(PYTHON) scripts/model_records.py frame $(MODEL_PARAMS) doc/model_frame.txt doc/frame_model.png \
	  "$(RECORD_LABEL)"

# every configuration, whole; the pending list is printed whatever the verdict
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# what CI runs
check: setup all test signoff

# the main job: the frame bench at typical (the frame testbench, and the first line on the
# sequencer's cells) and a plot of a few lines
frame: setup all
	signoff sim signoff/haibdi.toml frame --corner tt
	$(PYTHON) scripts/plot_frame.py $(SIM)/haibdi.sim.frame/spec/frame/tt/frame_wave.txt \
	  doc/frame_tt.png "frame testbench at tt: 10 us lines, then 64 us lines (make frame on $(shell git describe --always --dirty))"

# The sequencer as the kit's 1.8 V cells, extracted from their layouts, for the frame
# bench's first line with its logic at transistor level (benches/frame_supply.sp), and
# for make frame-gates, the whole frame on it, which is too slow for CI (see the README).
SC_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
$(BUILD)/haibdi_seq_gates.json: rtl/haibdi_seq.sv scripts/synth_seq.tcl | $(BUILD)
	LIBERTY=$(SC_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$@ \
	  yosys -q -l $(BUILD)/haibdi_seq_synth.log -c scripts/synth_seq.tcl

$(BUILD)/haibdi_seq_gates.spice: $(BUILD)/haibdi_seq_gates.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $@ --mag $(SC_LIB)/mag --magicrc $(MAGICRC)

FRAME_GATES_CORNER ?= tt
frame-gates: all $(BUILD)/haibdi_seq_gates.spice
	sed -e 's#spice/seq_bridge.spice#spice/seq_gates.spice#' -e '/^\.model haibdi_seq_cosim/d' \
	  benches/frame.sp > $(BUILD)/frame_gates.sp
	grep -q 'seq_gates.spice' $(BUILD)/frame_gates.sp
	signoff sim records/frame_gates.toml frame_gates --corner $(FRAME_GATES_CORNER) \
	  --out $(SIM)/frame_gates_$(FRAME_GATES_CORNER)

# dark lines after lines at twice full scale, hot and cold, at tt alone
overrange: setup all
	signoff sim signoff/haibdi.toml overrange --corner tt

# datasheet table and plots from signoff runs; the label must name the runs' commit
DATASHEET_RUN ?= $(SIM)/haibdi
DATASHEET_CELLS ?= ota_n ota_p inj cint
DATASHEET_NOISE ?= $(DATASHEET_RUN)/spec/noise/tt
DATASHEET_LOOP ?= $(DATASHEET_RUN)/spec/stability/tt
DATASHEET_LABEL ?= signoff run on $(shell git describe --always --dirty)
DATASHEET_CELL_LABEL ?= $(DATASHEET_LABEL)
datasheet: setup
	$(PYTHON) scripts/datasheet_rows.py --out doc/datasheet_rows.rst \
	  --channel signoff/haibdi.toml $(DATASHEET_RUN)/spec/values.csv "$(DATASHEET_LABEL)" \
	  --supply $(DATASHEET_RUN)/spec/frame \
	  $(foreach cell,$(DATASHEET_CELLS),--block signoff/$(cell).toml $(SIM)/$(cell)/spec/values.csv "$(DATASHEET_CELL_LABEL)")
	$(PYTHON) scripts/plot_datasheet.py noise $(DATASHEET_NOISE) doc/noise.png "$(DATASHEET_LABEL), noise at tt"
	$(PYTHON) scripts/plot_datasheet.py loop $(DATASHEET_LOOP) doc/loop_gain.png "$(DATASHEET_LABEL), stability at tt"

# picture of the drawn core for the README, with KLayout's Python module
PYTHON_EXE ?= python3
layout-png: layouts
	$(PYTHON_EXE) scripts/plot_layout.py doc/layout.png $(BUILD)/layout/ota_n.gds \
	  $(BUILD)/layout/ota_p.gds $(BUILD)/layout/inj.gds $(BUILD)/layout/cint.gds

# each block's shortest bench and the channel's linearity at the crossings of the
# specification's ranges; a record for doc/crossings.rst, not part of CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,tt_passives_low,tt_passives_high,ss_cold_passives_low,ff_hot_passives_high
crossings: setup all
	signoff sim crossings/crossings.toml gain_n gain_p cap ratio stability injection startup clamp hold_cap \
	  noise follower sample overrange linearity --corner $(CROSSINGS) --out $(BUILD)/signoff/crossings -j 8

clean:
	rm -rf $(BUILD)
