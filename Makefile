# ------------------------------------------------------------------------------
# Makefile : builds, tests and simulates araleap
# ------------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
export PYTHONPATH := $(CURDIR)/python

.PHONY: all capacitors rtl test simulate signoff clean

all: capacitors rtl

# ------------------------------------------------------------------------------
# Generated views
# ------------------------------------------------------------------------------

capacitors: spice/capacitors.sp build/ratios.csv

spice/capacitors.sp build/ratios.csv: python/araleap/ladder.py python/araleap/leapfrog.py python/araleap/capacitors.py
	$(PYTHON) -m araleap.capacitors --spice spice/capacitors.sp --table build/ratios.csv

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

simulate: all
	signoff sim signoff/araleap.toml passband --corner tt

signoff: all
	signoff run signoff/araleap.toml

clean:
	rm -rf build
