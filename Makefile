# CDS column readout

SIGNOFF ?= signoff
VENV = build/venv
PYTHON = $(VENV)/bin/python

# The bench post scripts call python3, so the venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
RTL = rtl/cds_sequencer.sv rtl/cds_sequencer_cosim.sv
VVP = build/rtl/cds_sequencer.vvp build/rtl/cds_sequencer_transfer5us.vvp build/rtl/cds_sequencer_transfer20us.vvp \
      build/rtl/cds_sequencer_hold600ns.vvp build/rtl/cds_sequencer_lp_transfer5us.vvp
COLUMN_RUN = build/signoff/cds.sim.column/spec/column/tt

.PHONY: all venv gmid rtl layout column signoff test check plots crossed schematic sequencer flow clean

all: venv gmid rtl layout

# pinned packages in a venv of the build, with no pip cache, so an empty HOME serves
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q -r requirements.txt
	touch $@

gmid: build/gmid/gmid.csv

build/gmid/gmid.csv: readout/gmid.py $(VENV)/.installed
	$(PYTHON) -m readout.gmid --out build/gmid --plot build/gmid/gmid.png

rtl: $(VVP)

build/rtl/cds_sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# held TRANSFER windows for the settling and range benches
build/rtl/cds_sequencer_transfer5us.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P cds_sequencer_cosim.TRANSFER_COUNTS=510 -o $@ $(RTL)

build/rtl/cds_sequencer_transfer20us.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P cds_sequencer_cosim.TRANSFER_COUNTS=2000 -o $@ $(RTL)

# short HOLD for the row bench
build/rtl/cds_sequencer_hold600ns.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P cds_sequencer_cosim.HOLD_COUNTS=60 -o $@ $(RTL)

# TRANSFER held only while lp is latched, for the lp settling bench
build/rtl/cds_sequencer_lp_transfer5us.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -P cds_sequencer_cosim.LP_TRANSFER_COUNTS=510 -o $@ $(RTL)

layout: build/layout/cds_core.gds

build/layout/cds_core.gds: layout/cds_core.py $(VENV)/.installed
	@mkdir -p build/layout
	$(PYTHON) layout/cds_core.py --gds $@

# main job: the whole column reading the bench pixel at typical, both ranges
column: venv rtl
	$(SIGNOFF) sim signoff/cds.toml column --corner tt
	$(PYTHON) -m readout.plot_column $(COLUMN_RUN)/column.dat build/column_tt.png

# the sequencer's own bench and reset test, and its stock OpenROAD flow
sequencer:
	bash benches/sequencer/run.sh

flow:
	bash flow/run.sh

signoff: all
	$(SIGNOFF) run signoff/cds.toml

test: venv
	$(PYTHON) -m pytest -q tests

# every part runs, and any one failing fails the check. The drawn core, the
# crossed corners and the tests run beside the column's sign-off, whose runs
# start with the row bench, the longest.
check: all
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@status=0; \
	$(SIGNOFF) run -j 2 signoff/cds_core.toml > build/cds_core_check.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j 2 signoff/crossed.toml > build/crossed_check.log 2>&1 & crossed=$$!; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(SIGNOFF) run signoff/cds.toml || status=1; \
	wait $$core || status=1; cat build/cds_core_check.log; \
	wait $$crossed || status=1; cat build/crossed_check.log; \
	wait $$tests || status=1; cat build/pytest.log; \
	exit $$status

# $(call sim_benches,NAME,BENCHES): every bench of build/NAME/NAME.toml through
# signoff sim, into build/NAME/results.txt; one failing fails the target
sim_benches = rm -f build/$(1)/results.txt; \
	for bench in $(2); do \
	  $(SIGNOFF) sim build/$(1)/$(1).toml $$bench >> build/$(1)/results.txt 2>&1 || status=1; \
	done; cat build/$(1)/results.txt; exit $${status:-0}

# The transistor benches at crossed corners, outside CI. The configuration is
# the benches of signoff/cds.toml under the corners of benches/crossed_corners.toml.
CROSSED_BENCHES = startup loop offset settle range gain column
crossed: all
	@mkdir -p build/crossed
	{ cat benches/crossed_corners.toml; echo; \
	  awk '/^\[library\]/ {on = 1} /^# Project rows/ {on = 0} on' signoff/cds.toml; } > build/crossed/crossed.toml
	$(call sim_benches,crossed,$(CROSSED_BENCHES))

# The transistor benches on the schematic at the four corners, outside CI: the
# benches of signoff/cds.toml with cds_core simulated from its netlist.
SCHEMATIC_BENCHES = column gain settle range offset loop noise startup gain_mismatch edge_offset row row_noise
schematic: all
	@mkdir -p build/schematic
	grep -v -E '^\[\[cell\]\]|^name = "cds_core"|^layout = ' signoff/cds.toml \
	  | awk '/^# Planted faults/ {skip = 1} /^# Project rows/ {skip = 0} !skip' > build/schematic/schematic.toml
	$(call sim_benches,schematic,$(SCHEMATIC_BENCHES))

# committed pictures, generated here
plots: column gmid
	cp build/column_tt.png doc/column_tt.png
	cp build/gmid/gmid.png doc/gmid.png
	$(PYTHON) layout/cds_core.py --gds build/layout/cds_core.gds --png doc/cds_core_layout.png
	$(PYTHON) -m readout.plot_datasheet --run build/signoff/cds --out doc/figures

clean:
	rm -rf build
