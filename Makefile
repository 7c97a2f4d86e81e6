# SIKOR build: schematic netlists, the modulator for d_cosim, the RTL bench, the pump's layout

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists cosim rtl test loop-whole loop-lock crossings divider-range layout layout-plot area clean

all: netlists cosim rtl layout

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

-include rtl/rtl.mk

test: all
	$(PYTHON) -m pytest -q tests

# The whole transistor loop settling at tt, about two hours on one core; outside CI.
loop-whole: all
	$(PYTHON) -m bench.loop --whole

# The loop bench at the three corners, settling run to lock and channel, as CI runs it
loop-lock: all
	signoff sim signoff/sikor.toml loop --corner tt,ss_hot,ff_cold -j 3 --out build/loop-lock

# Shortest block benches at the crossing corners, about 40 core-minutes on three cores; outside CI.
crossings: netlists
	$(PYTHON) -m bench.crossings

# Divider counts at the top of each corner's tuning, where the band search and the calibration
# presets can take the oscillator: band 15 at 0.9 V in the vco bench, and about 2 % above; outside CI.
divider-range: netlists
	$(PYTHON) -m bench.divider --corner tt --folder build/divider-range/tt --counts-at 2.72 2.80
	$(PYTHON) -m bench.divider --corner ss_hot --folder build/divider-range/ss_hot --counts-at 2.60 2.65
	$(PYTHON) -m bench.divider --corner ff_cold --folder build/divider-range/ff_cold --counts-at 2.85 2.90

# The charge pump's layout, drawn by a Magic script; every run redraws it.
# The extraction that the benches simulate reads that GDS back and merges the parallel fingers.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp.tcl </dev/null
	@test -s build/layout/cp.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	$(PYTHON) -m layout.merge_parallel build/layout/cp_magic.spice build/layout/cp_extracted.spice

# Block areas from the schematic netlists, the drawn pump at its layout's area
area: netlists
	$(PYTHON) -m layout.area_estimate --drawn cp=8425

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# The logic through the kit's stock OpenROAD flow, about 40 minutes on one core; not part of all.
.PHONY: flow
flow:
	flow/run.sh

clean:
	rm -rf build
