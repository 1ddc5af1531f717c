# ------------------------------------------------------------------------------
# Makefile : builds, tests and simulates araleap
# ------------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
export PYTHONPATH := $(CURDIR)/python

.PHONY: all capacitors rtl layout layout-png test simulate signoff crossings wakeup-sweep wakeup-mismatch clean

all: capacitors rtl layout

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
# Layout
# ------------------------------------------------------------------------------

KLAYOUT      ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/integrator.gds

build/layout/integrator.gds: layout/integrator.py spice/integrator.sp spice/opamp.sp spice/cmfb.sp spice/switches.sp
	$(KLAYOUT) -zz -r layout/integrator.py

layout-png: doc/integrator_layout.png

doc/integrator_layout.png: layout/picture.py build/layout/integrator.gds
	$(KLAYOUT) -zz -r layout/picture.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

simulate: all
	signoff sim signoff/araleap.toml passband --corner tt

signoff: all
	signoff run signoff/araleap.toml

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

CORES     ?= 4
CROSSINGS := slow_cold_high,fast_hot_low,slow_bcs,fast_wcs
BLOCKS    := stability settling startup levelshift_delay supply_ramps clockgen

# EN over one clock period at slow, and just after a CLK fall
ENABLES := 100n,115.625n,126n,131.25n,146.875n,162.5n,178.125n,193.75n,209.375n

crossings: all
	signoff sim benches/crossings.toml $(BLOCKS) --corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/records/crossings

wakeup-sweep: all
	signoff sim signoff/araleap.toml wakeup --corner slow --at enable_s=$(ENABLES) -j $(CORES) --out build/records/wakeup_sweep

wakeup-mismatch: all
	signoff sim benches/mismatch.toml wakeup --corner slow --samples 10 -j $(CORES) --out build/records/wakeup_mismatch

clean:
	rm -rf build
