BUILD := build
ENCODER := $(BUILD)/encoder
LAYOUT := $(BUILD)/layout
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT FLOW_HOME PYTHON_EXE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Every Python step runs in a virtual environment of its own, because the operating system's
# python3 refuses pip installs outside one. Its bin comes first on PATH, so the benches' python3
# commands under signoff run there too.
VENV := $(BUILD)/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
CPU_TIME := /usr/bin/time -f "cpu: %C took %U s user, %S s system, %e s elapsed"

.PHONY: all setup encoder encoder-tb layout layout-png sim test pytest signoff pending crossings mismatch
.DELETE_ON_ERROR:

all: encoder cells/saarl_adc.spice cells/saarl_ladder.spice layout

# SET-UP
setup: $(VENV)/setup.stamp

$(VENV)/setup.stamp: requirements.txt
	mkdir -p $(BUILD)
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# GENERATED NETLISTS
cells/saarl_adc.spice: cells/gen_adc.py | setup
	$(PYTHON) cells/gen_adc.py

cells/saarl_ladder.spice: cells/gen_ladder.py | setup
	$(PYTHON) cells/gen_ladder.py

# ENCODER
encoder: $(ENCODER)/saarl_encoder.spice

$(ENCODER)/saarl_encoder.json: rtl/saarl_encoder.sv rtl/synth.tcl
	mkdir -p $(ENCODER)
	TMPDIR=/tmp OUT=$(ENCODER) yosys -q -l $(ENCODER)/synth.log -c rtl/synth.tcl

$(ENCODER)/saarl_encoder.spice: $(ENCODER)/saarl_encoder.json rtl/spice_netlist.py | setup
	$(PYTHON) rtl/spice_netlist.py $< $@ --top saarl_encoder --ports CLK RST_N T D

encoder-tb: rtl/tb_saarl_encoder.sv rtl/saarl_encoder.sv
	mkdir -p $(ENCODER)
	iverilog -g2012 -o $(ENCODER)/tb_saarl_encoder.vvp $^
	vvp -n $(ENCODER)/tb_saarl_encoder.vvp

# SLICE LAYOUT
layout: $(LAYOUT)/saarl_slice.gds

$(LAYOUT)/saarl_slice.gds: layout/saarl_slice.tcl
	mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/saarl_slice.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT)/magic.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT)/saarl_slice.gds doc/img/saarl_slice_layout.png

# CONVERTER RAMP AT TYPICAL
# A missed row does not stop the plot: the rows are printed above it, and only a run that left no
# waveforms fails.
sim: setup all
	-$(CPU_TIME) signoff sim signoff/saarl.toml converter --corner tt
	$(PYTHON) -m saarl.plot_ramp $(BUILD)/signoff/saarl.sim.converter/spec/converter/tt $(BUILD)/plots/converter_ramp_tt.png \
		--title "Saarl 128-cycle ramp, tt, extracted slice"
	@echo "sim: wrote $(BUILD)/plots/converter_ramp_tt.png"

# TESTS AND SIGN-OFF
test: setup all
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(CPU_TIME) signoff run $$config || status=1; done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# RUNS OUTSIDE CI
# Both print their rows and end SIGNOFF PARTIAL when every row holds. The note Crossings and
# mismatch runs records their figures.
crossings: setup cells/saarl_ladder.spice layout
	$(CPU_TIME) signoff run design/crossings.toml --only spec -j $(JOBS) --out $(BUILD)/crossings

mismatch: setup
	$(CPU_TIME) signoff run design/mismatch.toml --only spec -j $(JOBS) --out $(BUILD)/mismatch
