# The kit's xschemrc reads PDK, which the caller's environment may set to another kit.
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/bietra.toml
PYTHON ?= python3

CELLS := bias mirror servo unit_array current_cells dump_follower comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC := rtl/bietra_logic.sv rtl/bus_latch.sv rtl/thermometer_decoder.sv rtl/trim_search.sv
VVP := build/logic/bietra_logic.vvp
VECTORS := build/bench/system_bus.txt build/bench/linearity_codes.spice

.PHONY: all netlists logic logic_bench vectors sim flow blocks crossings model_records plots test check clean
all: netlists logic vectors

netlists: $(NETLISTS)

logic: $(VVP)

logic_bench:
	$(PYTHON) tests/logic/logic_bench.py

vectors: $(VECTORS)

# xschem needs ~/.xschem, and 'undo_type memory' keeps parallel runs from clobbering each other
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/logic/bietra_logic.vvp: $(LOGIC)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s bietra_logic -o $@ $(LOGIC)

build/bench/system_bus.txt: benches/system_bus.py
	@mkdir -p $(@D)
	$(PYTHON) $< $@

build/bench/linearity_codes.spice: benches/linearity_codes.py
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# SIMULATION
sim: all
	signoff sim $(CONFIG) system --corner tt

# OpenROAD flow of the logic, with its figures
flow:
	$(PYTHON) flow/flow_bench.py

# RECORDS OUTSIDE CI
# Figures are recorded in the crossings record.
RECORDS := benches/crossings.toml
CROSSINGS := ff_low_hot,ff_low_cold,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs,ss_high_cold,ss_high_hot,sf_high_cold,sf_high_hot,fs_high_cold,fs_high_hot,ff_high_cold

# JOBS bounds the signoff sims that run at once.
JOBS ?= 2

blocks: all
	signoff sim $(RECORDS) bias_check servo_loop dump_follower unit_array vcm_load clamps \
	  --corner tt,slow,slow_hot,fast,$(CROSSINGS) --samples 0 -j $(JOBS) --out build/sim/blocks

crossings: all
	signoff sim $(RECORDS) linearity linearity_out stability comparator system trim_search \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/sim/crossings

# Each block of the core on its own supply at code 255, for the datasheet's supply table.
.PHONY: block_supply
block_supply: all
	signoff sim $(RECORDS) block_supply --corner tt --samples 0 --out build/sim/block_supply

# The staircase against DC operating points at ten carry codes, two corners at a time.
.PHONY: dc_check
dc_check: all
	signoff sim $(RECORDS) dc_check --corner tt,slow,slow_hot,fast --samples 0 -j 2 --out build/sim/dc_check

# The model draws its sigmas from the model bench over 40 samples, then runs 1,000 samples.

model_records: all
	signoff sim $(RECORDS) model --corner slow,fast --samples 40 -j $(JOBS) --out build/sim/model_samples
	$(PYTHON) tools/model_records.py build/sim/model_samples doc/model_records.md

# DATASHEET PLOTS
PLOTS := build/sim/plots
PLOT := $(PYTHON) tools/plot_datasheet.py

plots: all
	signoff sim $(CONFIG) model --corner tt,slow,slow_hot,fast --samples 0 -j $(JOBS) --out $(PLOTS)/model
	signoff sim $(CONFIG) stability --corner slow --samples 0 -j $(JOBS) --out $(PLOTS)/stability
	$(PLOT) linearity doc/datasheet_linearity.png $(PLOTS)/model/spec/model/slow \
	  --title "DNL and INL at slow, schematic with extracted array, and model"
	$(PLOT) compliance doc/datasheet_compliance.png $(addprefix $(PLOTS)/model/spec/model/,tt slow slow_hot fast) \
	  --title "Full scale against V(OUT), code 255, model with block-run parameters"
	$(PLOT) loops doc/datasheet_loops.png $(PLOTS)/stability/spec/stability/slow_cload_5e-12 \
	  --title "Loop gains at slow, 5 pF on OUT"

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole; the limits files are included by them.
check: all test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
include layout/layout.mk
