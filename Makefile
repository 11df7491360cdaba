SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias clkdrv swdrv cellsw cellsw8 cellsw4 cellsw2 cellsw1 csarray rload digisub_pair
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES))) build/netlist/ctrl.spice
STIMULI := benches/stim/func.inc benches/stim/func_codes.txt benches/stim/sfdr23.inc benches/stim/sfdr95.inc benches/stim/static.inc benches/stim/static_codes.txt benches/stim/model_cells.inc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists stimuli layout macro macro-png layout-png cellrow-png core-png rnet test pytest signoff flow blocks skew pins sfdr95-corners step-check vlostep window input-timing crossings plots model-sweep model-example clean
# the macro's views: every drawn block, the routed logic, and the macro's GDS and LEF
all: setup netlists stimuli layout macro

netlists: $(NETLISTS)
stimuli: $(STIMULI)

# xschem wants $(HOME)/.xschem; several netlisters started together need the memory undo.
# xschem's exit code is not its verdict here: the netlist must hold the cell's .subckt, and the log no error.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > build/netlist/$*.xschem.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.xschem.log)"; exit 1; }
	@! grep -qi 'error' build/netlist/$*.xschem.log || { cat build/netlist/$*.xschem.log; exit 1; }

# the array's schematic is generated (its first lines say so); the generator is the source
xschem/csarray.sch: xschem/gen_csarray.py
	$(PYTHON) $<

include rtl/ctrl.mk

# DRAWN BLOCKS
# One Magic script a block, run in build/layout; each writes its flat top cells there (csarray.mag,
# swdrv.mag, ...) and names its own intermediate cells, so the scripts can run side by side.
# rload keeps its rppd segments as read-only GDS cells beside it (rload_seg), which hold their EXTBlock.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLSW_CELLS := cellsw cellsw8 cellsw4 cellsw2 cellsw1
CORE_LEAVES := build/layout/csarray.mag build/layout/swdrv.mag build/layout/clkdrv.mag build/layout/bias.mag $(CELLSW_CELLS:%=build/layout/%.mag)
LAYOUTS := $(CORE_LEAVES) build/layout/rload.mag build/layout/dac_core.mag build/layout/digisub_pair.mag build/layout/monsteer.mag
layout: $(LAYOUTS)

# $(1): the script's name; $(2): the cells it writes
define draw
	@mkdir -p build/layout
	@rm -f $(2:%=build/layout/%.mag)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$(1).tcl < /dev/null > $(1).magic.log 2>&1
	@for cell in $(2); do test -s build/layout/$$cell.mag || { cat build/layout/$(1).magic.log; echo "layout/$(1).tcl wrote no $$cell.mag"; exit 1; }; done
endef

build/layout/csarray.mag: layout/csarray.tcl
	$(call draw,csarray,csarray)
build/layout/swdrv.mag: layout/swdrv.tcl
	$(call draw,swdrv,swdrv)
build/layout/clkdrv.mag: layout/clkdrv.tcl
	$(call draw,clkdrv,clkdrv)
build/layout/rload.mag: layout/rload.tcl layout/rload_extblock.py
	$(call draw,rload,rload)
build/layout/bias.mag: layout/bias.tcl
	$(call draw,bias,bias)
$(CELLSW_CELLS:%=build/layout/%.mag) &: layout/cellsw.tcl
	$(call draw,cellsw,$(CELLSW_CELLS))
build/layout/digisub_pair.mag: layout/digisub_pair.tcl
	$(call draw,digisub_pair,digisub_pair)
# the core places the leaves' cells as they are drawn
build/layout/dac_core.mag: layout/dac_core.tcl $(CORE_LEAVES)
	$(call draw,dac_core,dac_core)

# THE MACRO
# ctrl's routed block from the flow, dac_core and rload, placed and joined by layout/monsteer.tcl.
# `make macro` writes the macro's GDS and LEF (build/macro), neither of them committed.
CTRL_GDS := build/flow/orfs/results/ihp-sg13g2/ctrl/base/6_final.gds
$(CTRL_GDS): build/ctrl/ctrl.json $(wildcard flow/*.tcl) flow/config.mk flow/ctrl.sdc
	SIGNOFF_DIR=build/flow tclsh flow/flow.tcl

build/layout/monsteer.mag: layout/monsteer.tcl build/layout/dac_core.mag build/layout/rload.mag $(CTRL_GDS)
	@rm -f $@
	cd build/layout && CTRL_GDS=$(abspath $(CTRL_GDS)) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/monsteer.tcl < /dev/null > monsteer.magic.log 2>&1
	@test -s $@ || { cat build/layout/monsteer.magic.log; echo "layout/monsteer.tcl wrote no monsteer.mag"; exit 1; }

macro: build/layout/monsteer.mag layout/macro_views.tcl
	@mkdir -p build/macro
	@rm -f build/macro/monsteer.gds build/macro/monsteer.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/macro_views.tcl < /dev/null > ../macro/views.log 2>&1
	@test -s build/macro/monsteer.gds && test -s build/macro/monsteer.lef || { cat build/macro/views.log; exit 1; }

# the array with its AVSS source-line network, and without it, from Magic's extraction
rnet: build/layout/csarray.mag layout/csarray_rnet.py
	signoff extract signoff/csarray.toml csarray
	$(PYTHON) layout/csarray_rnet.py build/layout/csarray.geom build/extracted/csarray.spice -o build/layout/csarray_rnet.spice
	$(PYTHON) layout/csarray_rnet.py build/layout/csarray.geom build/extracted/csarray.spice --plain -o build/layout/csarray_plain.spice

# the picture of the array in doc/ (KLayout's Python module renders Magic's GDS)
PYTHON_EXE ?= $(PYTHON)
export PYTHON_EXE
layout-png: build/layout/csarray.mag
	@rm -f build/layout/csarray.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csarray_gds.tcl < /dev/null > csarray.gds.log 2>&1
	@test -s build/layout/csarray.gds || { cat build/layout/csarray.gds.log; exit 1; }
	$(PYTHON_EXE) layout/layout_png.py build/layout/csarray.gds doc/csarray.png

# one driver on its switch cell, as the cell row places them (doc/cellrow.png)
cellrow-png: build/layout/swdrv.mag build/layout/cellsw.mag
	@rm -f build/layout/cellrow_column.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cellrow_gds.tcl < /dev/null > cellrow.gds.log 2>&1
	@test -s build/layout/cellrow_column.gds || { cat build/layout/cellrow.gds.log; exit 1; }
	$(PYTHON_EXE) layout/layout_png.py build/layout/cellrow_column.gds doc/cellrow.png

# the drawn core with its blocks named (doc/dac_core.png)
core-png: build/layout/dac_core.mag
	@rm -f build/layout/dac_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dac_core_gds.tcl < /dev/null > dac_core.gds.log 2>&1
	@test -s build/layout/dac_core.gds || { cat build/layout/dac_core.gds.log; exit 1; }
	$(PYTHON_EXE) layout/layout_png.py build/layout/dac_core.gds doc/dac_core.png "unit array=csarray" \
		"cell row=swdrv,cellsw,cellsw8,cellsw4,cellsw2,cellsw1" "clkdrv=clkdrv" "bias=bias"

# the drawn macro with its blocks named (doc/monsteer.png), from the GDS of `make macro`
macro-png: macro
	$(PYTHON_EXE) layout/layout_png.py build/macro/monsteer.gds doc/monsteer.png "dac_core=dac_core" \
		"ctrl (routed)=ctrl" "rload=rload"

$(STIMULI) &: benches/make_stimuli.py measure/stimulus.py measure/model.py
	$(PYTHON) benches/make_stimuli.py

# the Python packages that measure/ and its tests import (PyPI)
setup:
	@mkdir -p "$(HOME)/.xschem"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

test: setup
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists stimuli layout macro
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the logic through OpenROAD-flow-scripts, alone; its run folder is build/flow
flow: build/ctrl/ctrl.json
	SIGNOFF_DIR=build/flow tclsh flow/flow.tcl

# D's setup and hold time at ctrl's pins, from the routed block of `make flow`
input-timing:
	openroad -no_init -exit flow/input_timing.tcl

blocks: netlists
	signoff sim signoff/monsteer.toml drv vlo --corner tt,ss_cold,ff_hot
	signoff sim signoff/monsteer.toml drv vlo --corner ss_cold --at vdd=3.6
	signoff sim signoff/monsteer.toml drv vlo --corner ff_hot --at vdd=3.0

skew: netlists layout
	signoff sim signoff/monsteer.toml skew --corner tt,ss_cold,ff_hot

# each input pin's capacitance and IREF's resistance on the whole macro, for the datasheet
pins: netlists layout
	signoff sim signoff/monsteer.toml pins --corner tt,ss_cold,ff_hot

sfdr95-corners: netlists stimuli
	signoff sim signoff/monsteer.toml sfdr95 --corner tt,ss_cold,ff_hot

CROSSING_BENCHES := drv vlo vloloop skew fullscale
crossings: netlists stimuli layout
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) func --corner ff_hot_rc_wcs,ss_cold_rc_bcs --out build/signoff/crossings-rc
	signoff sim signoff/monsteer.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=3.6 --out build/signoff/crossings-ss36
	signoff sim signoff/monsteer.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=3.0 --out build/signoff/crossings-ff30

step-check: netlists stimuli
	signoff sim signoff/monsteer.toml sfdr23 --corner tt --at maxstep=1e-11

# the latch window at ctrl's pins at the two crossings that bound it for the flow's corners
window: netlists stimuli layout
	signoff sim signoff/monsteer.toml window --corner ff_hot --at temp=-40 --at vdd=3.0 --out build/signoff/window-fast
	signoff sim signoff/monsteer.toml window --corner ss_cold --at temp=85 --at vdd=3.6 --out build/signoff/window-slow

vlostep: netlists
	signoff sim signoff/monsteer.toml vlostep --corner tt,ss_cold,ff_hot

# SFDR and SNDR against frequency on the model at every corner (doc/model_sweep.md and .png), with
# the sfdr95 deck at tt for the transistors' point
model-sweep: netlists stimuli layout
	signoff sim -j 2 signoff/monsteer.toml model --corner tt,ss_cold,ff_hot --out build/signoff/model-sweep
	signoff sim signoff/monsteer.toml sfdr95 --corner tt --out build/signoff/model-sweep-sfdr95
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/model_sweep.py build/signoff/model-sweep/spec/model build/signoff/model-sweep-sfdr95/spec/sfdr95/tt

# the model as a system designer places it, on the committed parameter file of one corner
CORNER ?= tt
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
EXAMPLE := build/model_example
model-example:
	@mkdir -p $(EXAMPLE)
	@test -s model/params/monsteer_$(CORNER).txt || { echo "no model/params/monsteer_$(CORNER).txt (CORNER = tt, ss_cold or ff_hot)"; exit 1; }
	iverilog -g2012 -gno-specify -s example_tb -o $(EXAMPLE)/example_tb.vvp model/example_tb.sv model/monsteer.sv rtl/ctrl.sv \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v > $(EXAMPLE)/iverilog.log 2>&1 || { cat $(EXAMPLE)/iverilog.log; exit 1; }
	vvp -n $(EXAMPLE)/example_tb.vvp +model_params=model/params/monsteer_$(CORNER).txt +out=$(EXAMPLE)/monsteer_$(CORNER).txt

# the datasheet's curves (doc/*.png) from the last `make test`; needs matplotlib
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/monsteer/spec

clean:
	rm -rf build
