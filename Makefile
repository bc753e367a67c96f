BUILD_DIR := build
COSIM_DIR := $(BUILD_DIR)/cosim
COSIM_LIB := $(COSIM_DIR)/conversion_cosim.so
COSIM_TOP := conversion_cosim
RTL       := rtl/conversion_control.sv rtl/conversion_cosim.sv
LAYOUT_DIR := $(BUILD_DIR)/layout

NGSPICE   ?= ngspice
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen

PYTHON    ?= python3
CONFIG    := signoff/damask_ramp.toml
CONFIGS   := signoff/sinh_cell.toml $(CONFIG)
# three sign-off jobs for every two cores: signoff shares the jobs among the
# four planted faults, and with three each the model fault runs its three
# corners at once rather than in two rounds; the benches' time-outs allow for
# the sharing
JOBS      ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

.PHONY: cosim sim test clean layout layout-png crossings

cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument ending in .v and finds
# none among .sv files, so the wrapper is linked in under a .v name (Verilator
# reads it as SystemVerilog all the same). It also exits with status 0 when a
# step fails, so the library is checked for afterwards.
$(COSIM_LIB): $(RTL) | $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/$(COSIM_TOP)_obj_dir
	ln -sf $(CURDIR)/rtl/$(COSIM_TOP).sv $(COSIM_DIR)/$(COSIM_TOP).v
	cd $(COSIM_DIR) && $(NGSPICE) -b $(VLNGGEN) -- --top-module $(COSIM_TOP) \
		$(COSIM_TOP).v $(CURDIR)/rtl/conversion_control.sv
	test -f $@

$(COSIM_DIR):
	mkdir -p $@

layout: $(LAYOUT_DIR)/sinh_cell.gds

$(LAYOUT_DIR)/sinh_cell.gds: layout/sinh_cell.py | $(LAYOUT_DIR)
	$(PYTHON) layout/sinh_cell.py $@

$(LAYOUT_DIR):
	mkdir -p $@

layout-png: doc/sinh_cell_layout.png

doc/sinh_cell_layout.png: $(LAYOUT_DIR)/sinh_cell.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# one whole conversion at typical
sim: cosim
	signoff sim $(CONFIG) convert --corner tt

# control logic bench and reset test in Icarus, into build/logic
.PHONY: logic
logic:
	$(PYTHON) benches/logic/run.py

# control logic through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# the routed logic at transistor level in short windows of each phase state,
# from the flow bench's build; outside CI
.PHONY: logic-power
logic-power:
	$(PYTHON) flow/spice_power.py

test: cosim layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# each block's shortest bench at the crossings, with the model bench, which
# runs the hold, hold_droop and comparator decks for their rows, then the
# centre bench's reach over 30 mismatch samples, the second run even when the
# first misses a row; fails if either does; outside CI
CROSSINGS := ss_cold_bcs,ff_hot_low_wcs

crossings: cosim layout
	status=0; \
	signoff sim benches/crossings.toml ramp loop noise model \
		--corner $(CROSSINGS) --samples 0 --out $(BUILD_DIR)/crossings/blocks || status=1; \
	signoff sim benches/crossings.toml centre \
		--corner $(CROSSINGS) --out $(BUILD_DIR)/crossings/centre || status=1; \
	exit $$status

# each block's supply power over whole conversions at typical, at 0.55 V and
# 0.40 V in; outside CI
.PHONY: power-blocks
power-blocks: cosim layout
	cd benches && $(PYTHON) make_power_deck.py
	signoff sim benches/power_blocks.toml power_blocks --corner tt --out $(BUILD_DIR)/power_blocks

# datasheet plots and results table, from the last sign-off run of both
# configurations
.PHONY: datasheet
datasheet:
	$(PYTHON) -m doc.datasheet $(BUILD_DIR)/signoff/damask_ramp --cell-signoff $(BUILD_DIR)/signoff/sinh_cell

clean:
	rm -rf $(BUILD_DIR)
