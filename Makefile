# annlogfilter build and checks

PYTHON ?= python3
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC = build/logic
CONFIG = signoff/annlogfilter.toml

.PHONY: all logic layout layout-png test check sim sim-mismatch signoff pending clean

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

# whole chain at typical, and its ten mismatch samples at tt as a target of their own
sim: logic layout
	signoff sim $(CONFIG) chain --corner tt --samples 0

sim-mismatch: logic layout
	signoff sim $(CONFIG) chain --corner tt --samples 10 -j $$(nproc)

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

# runs behind the datasheet's plots, outside CI: the chain at the five corners,
# then the response at each corner's calibrated code
DATASHEET_OUT ?= /tmp/annlogfilter-datasheet
RECORDS_OUT ?= /tmp/annlogfilter-records
THD_OUT ?= /tmp/annlogfilter-thd
CORNERS = tt slow_cold fast_hot cold_lowcap hot_highcap

.PHONY: datasheet-runs datasheet-plots
datasheet-runs: logic layout
	mkdir -p $(DATASHEET_OUT)
	git rev-parse --short HEAD > $(DATASHEET_OUT)/revision
	signoff sim $(CONFIG) chain --samples 0 -j $$(nproc) --out $(DATASHEET_OUT)/chain > $(DATASHEET_OUT)/chain.log
	set -e; for corner in $(CORNERS); do \
		code=$$(awk '/^code = / {printf "%d", $$3}' $(DATASHEET_OUT)/chain/spec/chain/$$corner/run.log); \
		test -n "$$code" || { echo "no code in the chain run at $$corner" >&2; exit 1; }; \
		signoff sim benches/datasheet.toml response --corner $$corner --at code=$$code --samples 0 \
			--out $(DATASHEET_OUT)/response_$$corner > $(DATASHEET_OUT)/response_$$corner.log; \
	done

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --datasheet $(DATASHEET_OUT) --records $(RECORDS_OUT) \
		--thd $(THD_OUT) --mismatch $(MISMATCH_OUT) --out doc

# the model's long records: mismatch draws, fc against iref at three corners, noise, outside CI
RECORDS_OUT ?= /tmp/annlogfilter-records
RECORDS_IREF = 12n,13n,14n,15n,16n,17n,18n,19n,20n,21n,22n,23n,24n,25n,26n,27n,28n,29n,30n

.PHONY: model-records
model-records: logic layout
	mkdir -p $(RECORDS_OUT)
	{ git rev-parse --short HEAD; git status --short circuits benches/model_* model/annlogfilter_model.py \
		scripts/model_records.py; } > $(RECORDS_OUT)/revision
	ln -sfn $(abspath $(MISMATCH_OUT)) $(RECORDS_OUT)/split
	signoff sim benches/model_records.toml parameters --corner tt,cold_lowcap,hot_highcap \
		--at iref=$(RECORDS_IREF) -j 2 --out $(RECORDS_OUT)/parameters > $(RECORDS_OUT)/parameters.log
	signoff sim benches/model_records.toml model_noise --corner tt -j 2 \
		--out $(RECORDS_OUT)/model_noise > $(RECORDS_OUT)/model_noise.log
	signoff sim $(CONFIG) noise --corner tt --samples 0 -j 2 \
		--out $(RECORDS_OUT)/noise > $(RECORDS_OUT)/noise.log
	$(PYTHON) scripts/model_records.py parameters $(RECORDS_OUT) --write doc/model.rst
	$(PYTHON) scripts/model_records.py iref $(RECORDS_OUT) --write doc/model.rst
	$(PYTHON) scripts/model_records.py noise $(RECORDS_OUT) --write doc/model.rst
	$(PYTHON) scripts/model_records.py mismatch $(RECORDS_OUT) --write doc/model.rst

# distortion against the modulation index at tt, the large-signal model beside the schematic core, outside CI
THD_RUN = $(THD_OUT)/runs/spec/model_thd/tt

.PHONY: model-thd
model-thd:
	mkdir -p $(THD_OUT)
	{ git rev-parse --short HEAD; git status --short circuits benches/model_* model scripts/thd_record.py; } \
		> $(THD_OUT)/revision
	signoff sim benches/model_thd.toml model_thd --corner tt --samples 0 --out $(THD_OUT)/runs > $(THD_OUT)/runs.log
	$(PYTHON) scripts/thd_record.py table $(THD_RUN)
	cp $(THD_RUN)/thd_vs_m.csv $(THD_OUT)/thd_vs_m.csv

# class-AB branch gain difference and its parts, 100 samples each at tt, outside CI
AB_OUT ?= /tmp/annlogfilter-ab-branches
AB_BENCHES = ab_branches ab_splitter ab_mirror ab_cores

.PHONY: ab-branches
ab-branches:
	mkdir -p $(AB_OUT)
	{ git rev-parse --short HEAD; git status --short circuits benches; } > $(AB_OUT)/revision
	for bench in $(AB_BENCHES); do \
		signoff sim benches/blocks.toml $$bench --corner tt --samples 100 -j 2 \
			--out $(AB_OUT)/$$bench > $(AB_OUT)/$$bench.log || exit 1; \
	done
	$(PYTHON) scripts/ab_branches_table.py $(AB_OUT) --write doc/mismatch.rst
