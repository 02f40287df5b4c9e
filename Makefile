# ------------------------------------------------------------------------------
# Makefile    Build, convert at typical, and test Nitsar
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/nitsar.toml
COSIM   := build/rtl/nitsar_cosim.vvp
RTL     := rtl/nitsar_sar_core.sv
BENCH   ?= levels
CORNER  ?= tt

.PHONY: all build convert sim test pytest signoff lint clean

all: build convert

build: $(COSIM) circuit/nitsar_dac.spice

# ==============================================================================
# Logic for d_cosim
# ==============================================================================

$(COSIM): tb/nitsar_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s nitsar_cosim tb/nitsar_cosim.sv $(RTL)

lint:
	verilator --lint-only -Wall $(RTL)

# ==============================================================================
# Generated netlists
# ==============================================================================

circuit/nitsar_dac.spice: circuit/nitsar_dac.py
	$(PYTHON) circuit/nitsar_dac.py $@

# ==============================================================================
# Simulation
# ==============================================================================

convert: build
	signoff sim $(CONFIG) levels --corner tt --samples 0

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
