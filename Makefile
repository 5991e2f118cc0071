# stopnotch

CONFIG := signoff/stopnotch.toml
PYTHON ?= python3

.PHONY: all rtl layout extracted picture typical test pytest signoff clean

all: rtl

# Icarus image of the controller for d_cosim
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv

# Controller through the kit's stock flow, and its routed netlist for ngspice
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ROUTED_CONTROLLER := build/flow/controller_routed.spice

.PHONY: flow
flow: $(ROUTED_CONTROLLER)

$(ROUTED_CONTROLLER): rtl/controller.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/routed_netlist.py
	flow/run.sh build/flow
	$(PYTHON) flow/routed_netlist.py build/flow/results/ihp-sg13g2/controller/base/6_final.cdl $(STDCELL_SPICE) $@

# Core layout from the kit's PCells, sizes read from the schematic; needs KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORE_GDS := build/layout/notch_core.gds
CORE_VIEW := build/layout/notch_core_extracted.spice
CORE_SCHEMATIC := spice/notch_core.spice spice/switch_core.spice spice/bias.spice spice/test_mux.spice

layout: $(CORE_GDS)

$(CORE_GDS): layout/notch_core.py spice/switch_core.spice spice/bias.spice
	$(KLAYOUT_PYTHON) layout/notch_core.py $@

# Magic's netlist of the core with each transistor's fingers merged
extracted: $(CORE_VIEW)

$(CORE_VIEW): $(CORE_GDS) layout/merge_fingers.py $(CORE_SCHEMATIC)
	signoff extract signoff/notch_core.toml -D view= --to build/layout/magic --out build/layout/magic.log
	$(PYTHON) layout/merge_fingers.py build/layout/magic/notch_core.spice $@

# Picture of the core for the documents
picture: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(CORE_GDS) doc/notch_core_layout.png

# Filter at typical, fs = 400 MHz
typical: rtl
	signoff sim $(CONFIG) notch --corner tt --at fs=4e8 --samples 0

# Measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Every configuration in signoff/, the copied limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout extracted flow
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Records outside CI, two simulations at a time
RECORD_JOBS ?= 2

ANALYSIS_TIME = grep -H "Total analysis time" $(1)/*/*/run.log | sed "s|$(1)/||; s|/run.log:Total analysis time (seconds) =||"

.PHONY: crossings blocker startup-mismatch model-records plots

# Shortest bench of each block at the crossings of the supply and temperature ranges
# Only the spec group runs, because the lock is judged on the configurations in signoff/.
crossings: rtl flow
	signoff run records/crossings.toml --only spec -j $(RECORD_JOBS); status=$$?; \
	echo "Analysis CPU seconds of each run"; $(call ANALYSIS_TIME,build/signoff/crossings/spec); exit $$status

# Blocker at fs = 433 MHz against a -40 dBm wanted tone at 403 MHz, 1 dB loss level
BLOCKER_LEVELS ?= -20,-10,-6,-5,-4,-3,-1.5,0
BLOCKER_RUNS := build/signoff/blocker-sweep

blocker: rtl
	mkdir -p build/records
	signoff sim records/blocker.toml blocker --corner slow_cold,fast_hot --at blocker_dbm=$(BLOCKER_LEVELS) -j $(RECORD_JOBS) --out $(BLOCKER_RUNS)
	$(PYTHON) benches/blocker_post.py --sweep $(BLOCKER_RUNS)/spec/blocker > build/records/blocker.md; \
	status=$$?; cat build/records/blocker.md; exit $$status

# Start-up with 16 mismatch samples at slow_hot and fast_hot
startup-mismatch: rtl flow
	signoff run records/startup_mismatch.toml --only spec -j $(RECORD_JOBS); status=$$?; \
	echo "Analysis CPU seconds of each run"; $(call ANALYSIS_TIME,build/signoff/startup_mismatch/spec); exit $$status

# Four-wire runs with the routed controller at the four corners, nominal devices
FOURWIRE_ROUTED_RUNS := build/signoff/fourwire-routed

.PHONY: fourwire-routed
fourwire-routed: rtl layout extracted flow
	signoff sim records/fourwire_routed.toml fourwire --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j $(RECORD_JOBS) --out $(FOURWIRE_ROUTED_RUNS); \
	status=$$?; grep -H "worst_dev_pct\|mean_resistance_ohm" $(FOURWIRE_ROUTED_RUNS)/spec/fourwire/*/post.log; \
	echo "Analysis CPU seconds of each run"; $(call ANALYSIS_TIME,$(FOURWIRE_ROUTED_RUNS)/spec); exit $$status

# Model records: block runs at tt for four clock rates, then wide S21, harmonic notches, folding
MODEL_RECORD_RUNS := build/signoff/model-records

model-records: rtl layout extracted flow
	signoff sim $(CONFIG) model_blocks --corner tt --at fs=1e8,2e8,4e8,4.5e8 --samples 0 -j $(RECORD_JOBS) --out $(MODEL_RECORD_RUNS)
	$(PYTHON) benches/model_records.py $(MODEL_RECORD_RUNS)/spec/model_blocks build/records/model

# Datasheet plots from the run folder of a signoff run of stopnotch
RUN ?= build/signoff/stopnotch

plots:
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build
