# annlogfilter build and checks

PYTHON ?= python3
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC = build/logic
CONFIG = signoff/annlogfilter.toml

.PHONY: all logic test check sim signoff pending clean

all: logic

# calibration logic: gate netlist, its SPICE view and the co-simulation image
logic: $(LOGIC)/calibration.spice $(LOGIC)/calibration.vvp

$(LOGIC)/calibration.v: rtl/calibration.sv logic/synth.tcl
	TMPDIR=/tmp yosys -q -c logic/synth.tcl

$(LOGIC)/calibration.spice: $(LOGIC)/calibration.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< -o $@

# d_cosim runs the gate netlist in Icarus, which needs a timescale ahead of it
$(LOGIC)/calibration.vvp: $(LOGIC)/calibration.v
	{ echo '`timescale 1ns / 1ps'; cat $<; } > $(LOGIC)/calibration_timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s calibration -o $@ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(LOGIC)/calibration_timescale.v

test: logic
	$(PYTHON) -m pytest -q tests

# whole chain at typical
sim: logic
	signoff sim $(CONFIG) chain --corner tt

signoff: logic
	signoff run $(CONFIG) -j $$(nproc)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
