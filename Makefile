# stopnotch

CONFIG := signoff/stopnotch.toml
PYTHON ?= python3

.PHONY: all rtl typical test pytest signoff clean

all: rtl

# Icarus image of the controller for d_cosim
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv

# Filter at typical, fs = 400 MHz
typical: rtl
	signoff sim $(CONFIG) notch --corner tt --at fs=4e8 --samples 0

# Measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Every configuration in signoff/, the copied limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
