# ------------------------------------------------------------------------------
# Makefile : builds, tests and simulates araleap
# ------------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
export PYTHONPATH := $(CURDIR)/python

.PHONY: all capacitors rtl sequencer-cells layout layout-png test simulate signoff crossings wakeup-crossings wakeup-sweep wakeup-mismatch response-sweep wakeup-record plots model-sweep onset-study clean

all: capacitors rtl sequencer-cells layout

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
# Sequencer in standard cells
# ------------------------------------------------------------------------------
# The flow's own synthesis step writes the netlist, so the decks simulate the
# cells that the flow places.

SYNTH_WORK    := build/synth
SYNTH_NETLIST := $(SYNTH_WORK)/results/ihp-sg13g2/sequencer/base/1_2_yosys.v
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

sequencer-cells: build/sequencer_cells.sp

$(SYNTH_NETLIST): rtl/sequencer.sv flow/config.mk flow/constraint.sdc
	rm -rf $(SYNTH_WORK)
	mkdir -p $(SYNTH_WORK)
	TMPDIR=/tmp NUM_CORES=1 $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(SYNTH_WORK) synth > $(SYNTH_WORK)/synth.log 2>&1 \
		|| { tail -n 20 $(SYNTH_WORK)/synth.log; exit 1; }

build/sequencer_cells.sp: $(SYNTH_NETLIST) python/araleap/sequencer_cells.py
	$(PYTHON) -m araleap.sequencer_cells $(SYNTH_NETLIST) --cells $(STDCELL_SPICE) --out $@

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

# EN at three phases of one clock period, two of them beside a CLK fall
EN_PHASES := 124n,126n,187.5n

wakeup-crossings: all
	signoff sim benches/crossings.toml wakeup --corner $(CROSSINGS) --at enable_s=$(EN_PHASES) -j $(CORES) --out build/records/wakeup_crossings

# At slow the wakeup bench also runs the wake-up after EN fell mid-count
# (benches/wakeup.py), so the sweep and the mismatch record print its figures too.
wakeup-sweep: all
	signoff sim signoff/araleap.toml wakeup --corner slow --at enable_s=$(ENABLES) -j $(CORES) --out build/records/wakeup_sweep

wakeup-mismatch: all
	signoff sim benches/mismatch.toml wakeup --corner slow --samples 10 -j $(CORES) --out build/records/wakeup_mismatch

model-sweep: all
	signoff sim signoff/araleap.toml model_ripple --corner tt,slow,fast --samples 0 --at sweep=1 -j 2 --out build/records/model_sweep
	$(PYTHON) -m araleap.model_sweep build/records/model_sweep build/records/model_sweep.csv

response-sweep: all
	signoff sim benches/records.toml response --corner tt --at tone_set=1,2,3,4 -j 2 --out build/records/response
	$(PYTHON) -m araleap.response table build/records/response/spec/response --out build/records/response_tt.csv

# start-transient errors of the tone records, from the model (no transistors)
onset-study:
	mkdir -p build/records
	$(PYTHON) -m araleap.onset --work build/records/onset > build/records/onset.txt
	cat build/records/onset.txt

wakeup-record: all
	signoff sim signoff/araleap.toml wakeup --corner tt --out build/records/wakeup_tt

plots:
	$(PYTHON) -m araleap.plots --records build/records --doc doc

clean:
	rm -rf build
