# stopnotch

CONFIG := signoff/stopnotch.toml

# Python environment with the packages in requirements.txt
# The benches' post scripts run as python3 from PATH, so the environment goes first on it.
VENV := build/venv
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv check-kit rtl layout extracted picture typical test pytest signoff clean

all: rtl

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	@echo "make: building the Python environment in $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# Kit and tools that every simulation needs
check-kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2"; exit 1; }
	@for tool in ngspice iverilog magic netgen signoff; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not installed"; exit 1; }; done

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

$(ROUTED_CONTROLLER): rtl/controller.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/routed_netlist.py $(VENV)/done
	flow/run.sh build/flow
	$(PYTHON) flow/routed_netlist.py build/flow/results/ihp-sg13g2/controller/base/6_final.cdl $(STDCELL_SPICE) $@

# Core layout from the kit's PCells, sizes read from the schematic; needs KLayout's Python module
# Take the module from PYTHON_EXE where it has it, or else from the environment.
KLAYOUT_PYTHON ?= $(shell test -n "$(PYTHON_EXE)" && "$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null && echo "$(PYTHON_EXE)")
ifeq ($(KLAYOUT_PYTHON),)
KLAYOUT_PYTHON := $(CURDIR)/$(VENV)/bin/python
KLAYOUT_DEPENDS := $(VENV)/klayout
endif

$(VENV)/klayout: $(VENV)/done
	@echo "make: PYTHON_EXE has no klayout module, so it goes into $(VENV)"
	$(VENV)/bin/python -m pip install -q klayout
	touch $@
CORE_GDS := build/layout/notch_core.gds
CORE_VIEW := build/layout/notch_core_extracted.spice
CORE_WIRES := build/layout/notch_core_wires.json
CORE_SCHEMATIC := spice/notch_core.spice spice/switch_core.spice spice/bias.spice spice/test_mux.spice

layout: $(CORE_GDS)

$(CORE_GDS): layout/notch_core.py spice/switch_core.spice spice/bias.spice $(KLAYOUT_DEPENDS) | check-kit
	$(KLAYOUT_PYTHON) layout/notch_core.py $@

# Magic's netlist of the core with each transistor's fingers merged, and the layout script's
# wire resistances at each switch's port and gate (the layout script writes them beside the GDS)
extracted: $(CORE_VIEW)

$(CORE_VIEW): $(CORE_GDS) layout/merge_fingers.py $(CORE_SCHEMATIC) $(VENV)/done
	signoff extract signoff/notch_core.toml -D view= --to build/layout/magic --out build/layout/magic.log
	$(PYTHON) layout/merge_fingers.py --wires $(CORE_WIRES) build/layout/magic/notch_core.spice $@

# Picture of the core for the documents
picture: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(CORE_GDS) doc/notch_core_layout.png

# Filter at typical, fs = 400 MHz, with its own rows (records/typical.toml)
typical: check-kit venv rtl extracted
	signoff run records/typical.toml

# Measurement tests, then the whole sign-off
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -v tests

# Every configuration in signoff/, the copied limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: check-kit venv rtl layout extracted flow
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

# The fs list holds a point near each harmonic notch that can reach 402 to 405 MHz (4, 3 and 2 fs),
# because every figure comes from a model built from block runs at its own fs.
MODEL_RECORD_FS := 1e8,1.0094e8,1.345e8,2.0175e8,4e8,4.33e8,4.5e8

model-records: check-kit venv rtl extracted
	signoff sim $(CONFIG) model_blocks --corner tt --at fs=$(MODEL_RECORD_FS) --samples 0 -j $(RECORD_JOBS) --out $(MODEL_RECORD_RUNS)
	$(PYTHON) benches/model_records.py $(MODEL_RECORD_RUNS)/spec/model_blocks build/records/model

# Model against the transistors at 100 and 450 MHz at every corner, a whole-filter run each
MODEL_AGREEMENT_RUNS := build/signoff/model-agreement

.PHONY: model-agreement
model-agreement: check-kit venv rtl extracted
	signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_hot --at fs=1e8,4.5e8 --samples 0 -j $(RECORD_JOBS) --out $(MODEL_AGREEMENT_RUNS); \
	status=$$?; grep -H "notch_error_db\|rejection_error_db\|filter_depth_db\|model_depth_db" $(MODEL_AGREEMENT_RUNS)/spec/model/*/command.log; exit $$status

# Datasheet plots from the run folder of a signoff run of stopnotch
RUN ?= build/signoff/stopnotch

plots: venv
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(PYTHON) doc/plots.py $(RUN) $(MODEL_RECORD_RUNS)/spec/model_blocks

# IIP3 at fs = 100 MHz, where the specification's tones put the product at 2 fs, on the second
# notch, beside a plan with tones at fs + 60 and fs + 70 MHz whose product (fs + 80 MHz) avoids it
IIP3_100_RUNS := build/signoff/iip3-100

.PHONY: iip3-100
iip3-100: check-kit venv rtl extracted
	signoff sim $(CONFIG) iip3 --corner tt,slow_cold --at fs=1e8 --samples 0 -j $(RECORD_JOBS) --out $(IIP3_100_RUNS)/specified; \
	signoff sim $(CONFIG) iip3 --corner tt,slow_cold --at fs=1e8 --at high_offset=7e7 --samples 0 -j $(RECORD_JOBS) --out $(IIP3_100_RUNS)/avoiding; \
	grep -H "iip3_dbm\|product_out_dbm" $(IIP3_100_RUNS)/*/spec/iip3/*/post.log

# Result tables of the README and the datasheet from a signoff run of stopnotch
NAME ?= the signoff run in $(RUN)

.PHONY: results
results: venv
	$(PYTHON) doc/results.py $(RUN) "$(NAME)"

clean:
	rm -rf build
