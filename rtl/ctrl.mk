# ctrl: synthesis of rtl/ctrl.sv onto sg13g2_stdcell and its SPICE subcircuit.
# Included from the top Makefile (which exports PDK_ROOT and sets PYTHON).
PYTHON ?= python3
CTRL_SRC := rtl/ctrl.sv scripts/ctrl_synth.tcl scripts/ctrl_spice.py

build/ctrl/ctrl.json: $(CTRL_SRC)
	@mkdir -p $(@D)
	CTRL_OUT=$(@D) yosys -q -l $(@D)/yosys.log -c scripts/ctrl_synth.tcl

build/netlist/ctrl.spice: build/ctrl/ctrl.json scripts/ctrl_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/ctrl_spice.py $< $@
