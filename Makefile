PYTHON := /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := pulse linearity noise testmode power function stability startup rate steady barestep supply margins chargeloss biaslaw model disc array
CORNER ?= tt

.PHONY: all table test pytest signoff layout extracted cosim nodeset trim-load crossings array-mismatch noise-breakdown plots deps logic flow clean

all: table

deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq python3-numpy python3-scipy python3-pytest)
	@command -v iverilog >/dev/null || (apt-get update -qq && apt-get install -y -qq iverilog)

table: deps extracted cosim
	@for bench in $(BENCHES); do \
	  signoff sim signoff/channel.toml $$bench --corner $(CORNER) | grep -v '^Not a sign-off' || exit 1; \
	done

pytest: deps
	$(PYTHON) -m pytest -q tests

# Drawn CSA core, from its klayout.db script
layout:
	$(PYTHON_EXE) layout/csa_core.py

# Its extraction, with each group of parallel fingers merged for the benches
extracted: layout
	signoff extract layout/extract.toml csa_core
	$(PYTHON) layout/merge_fingers.py build/extracted/csa_core.spice build/extracted/csa_core_merged.spice

# Array logic for the array bench's d_cosim instance. The RTL has no timescale of its own, and
# d_cosim hands Icarus the SPICE time in its time unit, so one is given here.
LOGIC_RTL := rtl/logic_cosim.sv rtl/array_logic.sv rtl/pileup.sv rtl/config_register.sv

cosim: build/cosim/logic_cosim.vvp

build/cosim/logic_cosim.vvp: $(LOGIC_RTL)
	mkdir -p build/cosim
	printf '+timescale+1ns/1ps\n' > build/cosim/timescale.cf
	iverilog -g2012 -c build/cosim/timescale.cf -s logic_cosim -o $@ $(LOGIC_RTL)

signoff: deps extracted cosim
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: pytest signoff

# Operating-point guesses for the benches, after a circuit change
nodeset:
	$(PYTHON) benches/make_nodeset.py

# Serial load of the array bench's trim codes, after a change of benches/array_trims.csv
trim-load:
	$(PYTHON) benches/make_trim_load.py

# Shortest benches at the crossings of the corner ranges and the poly coefficient case, outside CI
CROSSINGS := cold_high_supply,hot_low_supply,ss_low_passives,ff_high_passives
JOBS ?= 2

crossings: deps extracted
	@status=0; \
	signoff sim benches/crossings.toml biaslaw pulse startup margins stability disc --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/crossings || status=1; \
	cat build/crossings/spec/table.md || status=1; \
	signoff sim signoff/channel.toml poly_tc --corner slow,fast --samples 0 -j $(JOBS) \
	  --out build/poly_tc || status=1; \
	exit $$status

# The discriminator and the array, untrimmed and with a trim search in each sample, over eight
# mismatch samples at tt, outside CI
array-mismatch: deps extracted cosim
	signoff sim benches/array_mismatch.toml disc array array_trimmed --corner tt --samples 8 -j $(JOBS) \
	  --out build/array_mismatch

# Each source's share of the output noise at three corners, outside CI
noise-breakdown: deps extracted
	signoff sim signoff/channel.toml noise_breakdown --corner tt,slow,fast --samples 0 -j $(JOBS) \
	  --out build/noise_breakdown

# Datasheet plots, outside CI
plots: deps extracted
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || apt-get install -y -qq python3-matplotlib
	$(PYTHON) doc/make_plots.py
	$(PYTHON) model/trade.py
	$(PYTHON_EXE) layout/plot.py

# Pile-up logic in Icarus, and its OpenROAD flow (about 4 minutes)
logic: deps
	signoff sim signoff/channel.toml logic

flow: deps
	signoff sim signoff/channel.toml flow

clean:
	rm -rf build
