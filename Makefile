# ------------------------------------------------------------------------------
# Makefile    Build, convert at typical, and test Nitsar
# ------------------------------------------------------------------------------

PYTHON    ?= python3
KLAYOUT   ?= klayout
CONFIG    := signoff/nitsar.toml
CONFIGS   := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
COSIM     := build/rtl/nitsar_cosim.vvp
RTL       := rtl/nitsar_sar_core.sv
GDS       := build/layout/nitsar_switch.gds build/layout/nitsar_dac.gds build/layout/nitsar_comparator.gds
KIT_CELLS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_udp.v sg13g2_stdcell.v)
PACKAGES  := build/packages.stamp
BENCH     ?= levels
CORNER    ?= tt

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build layout plots convert sim flow test pytest signoff lint crossings sine clean

all: build convert

build: $(PACKAGES) $(COSIM) circuit/nitsar_dac.spice $(GDS)

# ==============================================================================
# Python packages
# ==============================================================================

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# ==============================================================================
# Logic for d_cosim
# ==============================================================================

# Icarus prints a note on every kit cell with an ifnone edge path, so its
# output goes to a log that is shown only when the build fails.
$(COSIM): tb/nitsar_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s nitsar_cosim tb/nitsar_cosim.sv $(RTL) $(KIT_CELLS) > $(@:.vvp=.log) 2>&1 \
		|| { cat $(@:.vvp=.log); exit 1; }

lint:
	verilator --lint-only -Wall -Wno-SPECIFYIGN --timescale 1ps/1ps rtl/lint.vlt rtl/nitsar_sar.sv $(RTL) $(KIT_CELLS)

# ==============================================================================
# Generated netlists and layout
# ==============================================================================

circuit/nitsar_dac.spice: circuit/nitsar_dac.py
	$(PYTHON) circuit/nitsar_dac.py $@

layout: $(GDS)

build/layout/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r $< -rd output=$@

# The committed PNGs are remade by hand, never by CI. The model spectrum and
# the levels plot read the bench folders of the last `make signoff`.
plots: $(GDS) $(PACKAGES) layout/plot_layout.py doc/plots.py
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=build/layout/nitsar_switch.gds \
		-rd png=doc/nitsar_switch_layout.png -rd width=1200 -rd height=640
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=build/layout/nitsar_dac.gds \
		-rd png=doc/nitsar_dac_layout.png -rd width=800 -rd height=560 -rd layers=1,8,10,30,36,67,126
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=build/layout/nitsar_comparator.gds \
		-rd png=doc/nitsar_comparator_layout.png -rd width=900 -rd height=650
	$(PYTHON) doc/plots.py --runs build/signoff/nitsar/spec --doc doc

# ==============================================================================
# Simulation
# ==============================================================================

convert: build
	signoff sim $(CONFIG) levels --corner tt --samples 0

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

flow: build
	$(PYTHON) -m flow.run

# ==============================================================================
# Crossings, outside CI
# ==============================================================================

CROSSINGS         := slow_hot fast_cold fast_hot_low ss_bcs ff_wcs
CROSSING_BENCHES  := switch_droop switch_sfdr comparator dac_settling crossing_levels
AT_slow_hot       := --corner slow_cold --at temp=125
AT_fast_cold      := --corner fast_hot --at temp=-40
AT_fast_hot_low   := --corner fast_hot --at vdd=1.08
AT_ss_bcs         := --corner ss_bcs
AT_ff_wcs         := --corner ff_wcs

# A missed row must not stop the other crossings, so each run's exit status
# goes into the table beside its figures.
build/crossings/%.csv: build
	mkdir -p build/crossings
	signoff sim tb/crossings.toml $(CROSSING_BENCHES) --samples 0 $(AT_$*) \
		--out build/crossings/$* -j 2 > build/crossings/$*.log 2>&1; \
		status=$$?; \
		test -s build/crossings/$*/spec/values.csv || { echo "crossing $*: no values" >&2; exit 1; }; \
		tail -n +2 build/crossings/$*/spec/values.csv | sed "s/^/$*,$$status,/" > $@

crossings: $(foreach crossing,$(CROSSINGS),build/crossings/$(crossing).csv)
	{ echo "crossing,exit,row,where,value,unit,netlist"; cat $^; } > build/crossings/crossings.csv
	cat build/crossings/crossings.csv

# ==============================================================================
# Whole-circuit sine, outside CI
# ==============================================================================

# 64 conversions of a coherent sine at tt and slow_cold, about 35 CPU-minutes
# a corner. The codes of each run are kept in its folder as codes.txt.
sine: build
	signoff sim tb/sine.toml sine --corner tt,slow_cold --samples 0 --out build/sine -j 2
	cat build/sine/spec/values.csv

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs even after one has failed, and the target fails
# if any did.
signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
