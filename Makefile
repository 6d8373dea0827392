XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias_reference multibias_array channel_dac output_driver short_switch level_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff
PYTHON := python3
JOBS := 2
ARRAY_CORNERS := tt,slow_cold,fast_hot

.PHONY: all deps netlists layout column pictures flow-picture rtl logic flow test pytest signoff pending array-record driver-study datasheet clean

all: deps netlists layout rtl
	$(SIGNOFF) sim signoff/dersa.toml fullscale --corner tt
	$(SIGNOFF) sim signoff/dersa.toml pulse --corner tt

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# each script draws its cell in Magic and writes CELL.gds into the folder it runs in
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# the switch script checks the whole control strip, so it reads the level shifter's GDS
build/layout/short_switch.gds: build/layout/level_shifter.gds

# one channel as a column of its leaves, for its bounding box, the DRC of the joins and a picture
COLUMN_LEAVES := channel_dac output_driver level_shifter short_switch
column: build/layout/channel_column.gds
	@grep -E '^(column|leaf|drc errors)' build/layout/channel_column.log

build/layout/channel_column.gds: layout/column/channel_column.tcl $(COLUMN_LEAVES:%=build/layout/%.gds)
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >channel_column.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/channel_column.log)"; exit 1; }
	@for cell in channel_column channel_column_pair; do \
		grep -q "^drc errors in $$cell: 0$$" build/layout/channel_column.log || \
			{ echo "DRC errors or no DRC count in $$cell (see build/layout/channel_column.log)"; rm -f $@; exit 1; }; \
	done

# layout pictures for the documents, committed beside the scripts that draw them
pictures: $(LAYOUTS:build/layout/%.gds=doc/%.png) doc/channel_column.png

doc/%.png: build/layout/%.gds
	$(PYTHON) -m dersa.layout_png $< $@ --width 500

rtl:
	$(MAKE) -C rtl

# lint and testbench of the sequencer, as the signoff bench logic runs them
logic:
	$(PYTHON) -m dersa.logic

# sequencer through the OpenROAD flow into build/flow, then its checks on the final database
flow:
	$(PYTHON) -m dersa.flow

# routing layers only (met1 to met5 and the cell boundary), so the wiring shows
FLOW_GDS := build/flow/results/sky130hd/pulse_sequencer/base/6_final.gds
flow-picture: $(FLOW_GDS)
	$(PYTHON) -m dersa.layout_png $< doc/pulse_sequencer.png --width 500 --no-text \
		--layers 68/20,69/20,70/20,71/20,72/20,235/4

$(FLOW_GDS):
	$(PYTHON) -m dersa.flow

# python packages that the benches' post scripts and the tests import
deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test: deps netlists layout column rtl pending pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# array bench runs too long for CI, recorded in the README (section Array use)
# Counts above the rule miss array_starts, and a single bit's starts leave four VB lines undisturbed
# and miss array_vb_dip, so a miss does not stop the later sets.
array-record: netlists layout
	-$(SIGNOFF) sim signoff/dersa.toml array --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--at starts=6,7,8 --at phase=20u,100u --out build/record/array_starts
	-$(SIGNOFF) sim signoff/dersa.toml array --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--at starts=8 --at start_code=1,2,4,8,16 --at phase=100u --out build/record/array_bits
	-$(SIGNOFF) sim signoff/dersa.toml array --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--at vssa_ohm=0.1 --at phase=20u,100u --out build/record/array_strap

# driver study outside CI, recorded in doc/notes/driver-topology.md: the steered driver against the
# earlier one at its own size and shrunk to the driver_ratio row's edge, turn-on at three codes and
# the phase ratio over 30 samples
STUDY_SHRINK := 1,0.85
driver-study: netlists layout
	-$(SIGNOFF) sim signoff/dersa.toml driver_steered --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--at code=1,2,31 --out build/record/driver_steered
	-$(SIGNOFF) sim signoff/dersa.toml driver_earlier --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--at code=1,2,31 --at shrink=$(STUDY_SHRINK) --out build/record/driver_earlier
	-$(SIGNOFF) sim signoff/dersa.toml driver_steered --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--samples 30 --at code=31 --out build/record/driver_steered_ratio
	-$(SIGNOFF) sim signoff/dersa.toml driver_earlier --corner $(ARRAY_CORNERS) -j $(JOBS) \
		--samples 30 --at code=31 --at shrink=$(STUDY_SHRINK) --out build/record/driver_earlier_ratio

# datasheet from the finished CI run of a clean clone, RUN=path/to/clone (plots need matplotlib)
RUN := .
datasheet:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m dersa.datasheet --run $(RUN) --output doc/datasheet.md

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
