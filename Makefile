# Mislope build and checks

SHELL       := /bin/bash
BUILD       := build
LOGIC_SRC   := logic/mislope_cosim.sv logic/mislope_logic.sv logic/mislope_sequencer.sv \
               logic/mislope_counter.sv logic/mislope_sync.sv
VLNGGEN     ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_LIB   := $(BUILD)/logic/mislope_cosim.so
LAYOUT_GDS  := $(BUILD)/layout/integrator.gds

.PHONY: all logic layout plots cells test signoff check convert review trim clean logic-bench flow other-signoff

all: logic layout

logic: $(COSIM_LIB)

# Build the d_cosim library with ngspice's vlnggen script
# vlnggen names its output after the first .v file, so with .sv sources it writes '.so'
$(COSIM_LIB): $(LOGIC_SRC)
	@echo "building $@"
	rm -rf $(BUILD)/logic/vlnggen
	mkdir -p $(BUILD)/logic/vlnggen
	cd $(BUILD)/logic/vlnggen && ngspice -b $(VLNGGEN) $(addprefix $(CURDIR)/,$(LOGIC_SRC)) > vlnggen.log 2>&1
	test -f $(BUILD)/logic/vlnggen/.so || { tail -20 $(BUILD)/logic/vlnggen/vlnggen.log; exit 1; }
	mv $(BUILD)/logic/vlnggen/.so $@

# Draw the integrator with the klayout module of the kit's Python
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/integrator.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/integrator.py $@

# Datasheet plots from simulations at tt, written by mislope/plots.py, and the drawing's picture
# from layout/plot.py
plots: logic layout doc/integrator_layout.png
	python3 -m mislope.plots

doc/integrator_layout.png: $(LAYOUT_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

clean:
	rm -rf $(BUILD)

CONFIGS := $(filter-out %.limits.toml signoff/trim_words.toml,$(wildcard signoff/*.toml))

# Unit tests of the measurement code
test:
	@echo "running pytest"
	python3 -m pytest -q tests

# Trim search at each process corner, 27 C and 1.8 V, on the model
TRIM_CORNERS := tt ss_hot ff_hot
TRIM_DIR     := $(BUILD)/trim

trim: layout
	rm -rf $(TRIM_DIR)
	mkdir -p $(TRIM_DIR)
	@echo "trim search at $(TRIM_CORNERS), 27 C and 1.8 V"
	@pids=""; \
	for corner in $(TRIM_CORNERS); do \
	    signoff sim signoff/mislope.toml trim --corner $$corner --at temp=27 --at vdd=1.8 \
	        -j 1 --samples 0 --out $(TRIM_DIR)/$$corner > $(TRIM_DIR)/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(TRIM_CORNERS); do echo "== $$corner"; cat $(TRIM_DIR)/$$corner.log; done; \
	test $$status -eq 0 || { echo "trim search failed"; exit 1; }
	python3 -m mislope.trim table $(TRIM_DIR)/trim_words.toml $(addprefix $(TRIM_DIR)/,$(TRIM_CORNERS))

# Sign-off of every configuration; OPEN is accepted only for listed rows
# The channel's configuration runs last, so that its rebuilt check compares the committed trim table
# with a fresh one. The other configurations run while the trim search runs.
CHANNEL_CONFIG := signoff/mislope.toml
OTHER_CONFIGS  := $(filter-out $(CHANNEL_CONFIG),$(CONFIGS))

signoff: logic layout
	@$(MAKE) --no-print-directory -j 2 trim other-signoff
	@echo "signoff run $(CHANNEL_CONFIG)"
	signoff run $(CHANNEL_CONFIG)

other-signoff: logic layout
	@for config in $(OTHER_CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: logic signoff test

# One 235 fC frame through the whole channel at typical
convert: logic
	signoff sim signoff/mislope.toml convert --corner tt --out build/convert

# Regenerate the ramp cell from its script
cells: cells/ramp.spice

cells/ramp.spice: cells/make_ramp.py
	python3 cells/make_ramp.py $@

# Review runs of the design review, recorded in doc/review_results.md
review: logic
	python3 -m mislope.review

# Logic testbench in Verilator and reset test in Icarus
logic-bench:
	mkdir -p $(BUILD)/logic/bench
	SIGNOFF_DIR=$(CURDIR)/$(BUILD)/logic/bench python3 -m mislope.logic

# Stock OpenROAD flow of the logic on sky130hd, from a clean work folder
FLOW_WORK   ?= $(BUILD)/flow
FLOW_CONFIG := $(CURDIR)/logic/flow/config.mk
FLOW_CORES  ?= 2

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the OpenROAD flow scripts"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT must name the PDK"; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@echo "running the OpenROAD flow, log in $(FLOW_WORK)/flow.log"
	@env -u MAKEFLAGS -u MFLAGS $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) \
	    > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }
	@echo "flow results in $(FLOW_WORK)"
