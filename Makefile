# annlogfilter build and checks

PYTHON ?= python3
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC = build/logic
CONFIG = signoff/annlogfilter.toml

.PHONY: all logic layout layout-png test check sim signoff pending clean

all: logic layout

# calibration logic: gate netlist, its SPICE view and the co-simulation image
logic: $(LOGIC)/calibration.spice $(LOGIC)/calibration.vvp

$(LOGIC)/calibration.v: rtl/calibration.sv logic/synth.tcl
	TMPDIR=/tmp yosys -q -c logic/synth.tcl

$(LOGIC)/calibration.spice: $(LOGIC)/calibration.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< -o $@

# d_cosim runs the gate netlist in Icarus. ngspice can step back by a few
# nanoseconds after Icarus has moved on, and the shim reports that as an error
# when it exceeds one Icarus tick, so every module, the kit's cells included,
# is compiled at 10 ns resolution. The kit's files are filtered into a
# temporary folder for that and left unchanged.
COSIM_TIMESCALE = `timescale 10ns / 10ns
$(LOGIC)/calibration.vvp: $(LOGIC)/calibration.v
	set -e; scratch=$$(mktemp -d); \
	for file in primitives.v sky130_fd_sc_hd.v; do \
		sed 's|^`timescale .*|$(COSIM_TIMESCALE)|' $(KIT_VERILOG)/$$file > $$scratch/$$file; \
	done; \
	{ echo '$(COSIM_TIMESCALE)'; cat $<; } > $$scratch/calibration.v; \
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s calibration -o $@ \
		$$scratch/primitives.v $$scratch/sky130_fd_sc_hd.v $$scratch/calibration.v; \
	rm -rf $$scratch

# drawn filter core, by klayout.db, and its picture in doc/
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: build/gds/lpf2_core.gds

build/gds/lpf2_core.gds: layout/lpf2_core.py
	$(LAYOUT_PYTHON) layout/lpf2_core.py $@

layout-png: doc/lpf2_core_layout.png

doc/lpf2_core_layout.png: build/gds/lpf2_core.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@

test: logic
	$(PYTHON) -m pytest -q tests

# whole chain at typical
sim: logic layout
	signoff sim $(CONFIG) chain --corner tt

signoff: logic layout
	signoff run signoff/lpf2_core.toml -j $$(nproc)
	signoff run $(CONFIG) -j $$(nproc)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build

# mismatch split: 100 samples of each block alone at tt, and the 1% sensitivities, outside CI
MISMATCH_OUT ?= /tmp/annlogfilter-mismatch
MISMATCH_BENCHES = replica core dac_ratios comparator_trip

.PHONY: mismatch-split
mismatch-split:
	mkdir -p $(MISMATCH_OUT)
	{ git rev-parse --short HEAD; git status --short circuits; } > $(MISMATCH_OUT)/revision
	for bench in $(MISMATCH_BENCHES); do \
		signoff sim benches/blocks.toml $$bench --corner tt --samples 100 -j 2 \
			--out $(MISMATCH_OUT)/$$bench > $(MISMATCH_OUT)/$$bench.log || exit 1; \
	done
	benches=$$($(PYTHON) scripts/sensitivity_benches.py $(MISMATCH_OUT)/perturbed) && \
	signoff sim $(MISMATCH_OUT)/perturbed/blocks.toml $$benches --corner tt -j 2 \
		--out $(MISMATCH_OUT)/sensitivity > $(MISMATCH_OUT)/sensitivity.log
	$(PYTHON) scripts/mismatch_table.py $(MISMATCH_OUT) --write doc/mismatch.rst

# whole chain, 100 samples at tt, outside CI
.PHONY: mismatch
mismatch: logic layout
	mkdir -p $(MISMATCH_OUT)
	signoff sim $(CONFIG) chain --corner tt --samples 100 -j $$(nproc) \
		--out $(MISMATCH_OUT)/whole > $(MISMATCH_OUT)/whole.log
	$(PYTHON) scripts/chain_mismatch.py $(MISMATCH_OUT)/whole/spec --write doc/mismatch.rst

# each block's shortest testbench at the locked corners and the sf and fs crossings, outside CI
CROSSINGS_OUT ?= /tmp/annlogfilter-crossings

.PHONY: crossings
crossings:
	mkdir -p $(CROSSINGS_OUT)
	signoff sim benches/crossings.toml core replica dac comparator startup --samples 0 \
		-j $$(nproc) --out $(CROSSINGS_OUT)/runs > $(CROSSINGS_OUT)/runs.log
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS_OUT)/runs/spec --write doc/crossings.rst
