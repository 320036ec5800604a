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

.PHONY: all setup netlists test signoff osc clean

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

clean:
	rm -rf build
