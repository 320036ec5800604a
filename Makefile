ifndef PDK_ROOT
$(error PDK_ROOT must name the folder of the process kits)
endif
PDK := ihp-sg13g2
export PDK

.DELETE_ON_ERROR:

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := vco_core tail_rid bias_dac cml_buf amp_det amp_cmp level_up level_dn code_sel
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all setup netlists test signoff osc crossings clean

all: netlists

include logic/logic.mk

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

signoff: netlists layout cosim
	signoff run signoff/vco.toml

osc: setup netlists layout cosim
	signoff sim signoff/vco.toml osc --corner tt

# every block's shortest bench at every crossing, outside CI (about 17 minutes with CROSSING_JOBS=7)
crossings: setup netlists layout
	$(PYTHON) crossings/run.py

clean:
	rm -rf build

# drawn blocks: Magic builds each GDS in a fresh folder, because a stale .mag of a generated
# device breaks gds write, and the own extracted netlist is rebuilt from it every time
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(PYTHON_EXE)
DRAWN := vco_core tail_rid cml_buf
# blocks with a varicap are simulated from the project's own extraction, the rest from signoff's
OWN_EXTRACTION := vco_core
RF_NETS_vco_core := cp cn

# the kit's PCell library writes and deletes one fixed file under /tmp as it loads, so two
# blocks built at once break each other
.PHONY: layout $(DRAWN:%=layout-%)
.NOTPARALLEL: layout
layout: $(DRAWN:%=layout-%)

$(DRAWN:%=layout-%): layout-%: netlists
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	rm -rf build/layout/magic_$* build/gds/$*.gds
	mkdir -p build/layout/magic_$* build/gds
	cd build/layout/magic_$* && PYTHON_EXE=$(LAYOUT_PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/gds/$*.gds || { cat build/layout/magic_$*/magic.log; echo "no GDS of $*"; exit 1; }
	$(if $(filter $*,$(OWN_EXTRACTION)),$(LAYOUT_PYTHON) layout/extract.py --cell $* --nets $(RF_NETS_$*))

.PHONY: rules picture
rules: setup layout
	$(PYTHON) layout/rules.py build/gds/vco_core.gds vco_core
	$(PYTHON) layout/rules.py build/gds/tail_rid.gds tail_rid
	$(PYTHON) layout/rules.py build/gds/cml_buf.gds cml_buf
	signoff extract signoff/tail_rid.toml tail_rid
	$(PYTHON) layout/added_cap.py build/extracted/tail_rid.spice c le tb
	signoff extract signoff/cml_buf.toml cml_buf
	$(PYTHON) layout/added_cap.py build/extracted/cml_buf.spice inp inn outp outn

picture: setup layout
	$(PYTHON) layout/picture.py build/gds/vco_core.gds vco_core doc/vco_core_layout.png
	$(PYTHON) layout/picture.py build/gds/tail_rid.gds tail_rid doc/tail_rid_layout.png
	$(PYTHON) layout/picture.py build/gds/cml_buf.gds cml_buf doc/cml_buf_layout.png

# datasheet sweeps and plots, outside CI; the startup bench runs at tt alone (about 10 CPU-minutes)
# phase noise of every bias code at every corner, outside CI: writes doc/pn_sweep_results.rst
# and the phase-noise plots
.PHONY: pn-sweep
pn-sweep: setup netlists layout
	$(PYTHON) sweeps/run.py pn_sweep
	$(PYTHON) -m model.sweep --report
	$(PYTHON) plots/pn.py

.PHONY: tuning tail-sweep startup-envelope
tuning: setup netlists layout
	$(PYTHON) sweeps/run.py tuning
	$(PYTHON) plots/tuning.py

tail-sweep: setup netlists
	$(PYTHON) sweeps/run.py tail_sweep
	$(PYTHON) plots/tail_noise.py

startup-envelope: setup netlists layout
	$(PYTHON) sweeps/run.py startup_sweep tt
	$(PYTHON) plots/startup.py

# schematic pictures: the kit's rppd label calls expr_eng, which this xschem can't evaluate, so
# each resistance is worked out from the symbol's own formula before the SVG is printed. A
# full-colour PNG of the larger sheets runs to 350 kB, so the palette is cut to 128 colours.
SCHEMATIC_PICTURES := $(CELLS:%=doc/schematics/%.png)
RPPD_VALUES := regexp {value="expr_eng\((.*)\)"} [xschem getprop symbol sg13g2_pr/rppd.sym template] -> formula; \
  foreach i [split [xschem instance_list] \n] {if {[lindex $$i 1] eq {sg13g2_pr/rppd.sym}} {set e $$formula; \
  foreach p {w l b m} {set e [string map [list @$$p [xschem getprop instance [lindex $$i 0] $$p]] $$e]}; \
  xschem setprop instance [lindex $$i 0] value [to_eng [expr $$e]] fast}}

.PHONY: schematics
schematics: $(SCHEMATIC_PICTURES)

doc/schematics/%.png: cells/%.sch
	@mkdir -p $(dir $@) build/schematics $(HOME)/.xschem
	rm -f build/schematics/$*.svg
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command '$(RPPD_VALUES); xschem zoom_full; xschem print svg $(abspath build/schematics/$*.svg); exit' \
	  $< >build/schematics/$*.log 2>&1
	@test -s build/schematics/$*.svg || { cat build/schematics/$*.log; echo "no picture of $*"; exit 1; }
	@! grep -qi 'error' build/schematics/$*.log || { cat build/schematics/$*.log; exit 1; }
	rsvg-convert -w 1600 -b white build/schematics/$*.svg -o build/schematics/$*.png
	magick build/schematics/$*.png +dither -colors 128 PNG8:$@
	@test $$(stat -c %s $@) -lt 300000 || { echo "$@ is 300 kB or more"; exit 1; }
