ifndef PDK_ROOT
$(error PDK_ROOT must name the folder of the process kits)
endif
PDK := ihp-sg13g2
export PDK

.DELETE_ON_ERROR:

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := vco_core tail_rid bias_dac cml_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all setup netlists test signoff osc crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so one is made first
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "no netlist for $*"; exit 1; }
	@! grep -qi 'error' $@.log || { cat $@.log; exit 1; }

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/vco.toml

osc: setup netlists
	signoff sim signoff/vco.toml osc --corner tt

# every block's shortest bench at every crossing, outside CI (about 17 minutes with CROSSING_JOBS=7)
crossings: setup netlists layout
	$(PYTHON) crossings/run.py

clean:
	rm -rf build

# drawn core: Magic builds the GDS in a fresh folder, because a stale .mag of a generated
# device breaks gds write, and the own extracted netlist is rebuilt from it every time
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout
layout: netlists
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	rm -rf build/layout/magic build/gds/vco_core.gds
	mkdir -p build/layout/magic build/gds
	cd build/layout/magic && PYTHON_EXE=$(LAYOUT_PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/vco_core.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/gds/vco_core.gds || { cat build/layout/magic/magic.log; echo "no GDS of vco_core"; exit 1; }
	$(LAYOUT_PYTHON) layout/extract.py --gds build/gds/vco_core.gds \
	  --schematic build/netlist/vco_core.spice --out build/extracted/vco_core.spice

.PHONY: rules picture
rules: setup layout
	$(PYTHON) layout/rules.py build/gds/vco_core.gds vco_core

picture: setup layout
	$(PYTHON) layout/picture.py build/gds/vco_core.gds vco_core doc/vco_core_layout.png
