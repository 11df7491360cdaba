PYTHON ?= python3
CTRL_SRC := rtl/ctrl.sv scripts/ctrl_synth.tcl scripts/ctrl_spice.py

build/ctrl/ctrl.json: $(CTRL_SRC)
	@mkdir -p $(@D)
	CTRL_OUT=$(@D) yosys -q -l $(@D)/yosys.log -c scripts/ctrl_synth.tcl

build/netlist/ctrl.spice: build/ctrl/ctrl.json scripts/ctrl_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/ctrl_spice.py $< $@
