# ==============================================================================
# Makefile  Ronta build, conversion, tests and sign-off
# ==============================================================================

VENV      = build/venv
PYTHON   ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
KIT       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
INPUTS    = -493,-312,-131,-12,7,187,372,488
BUILD     = build/rtl
FLOW      = build/flow
ROUTED    = $(FLOW)/results/ihp-sg13g2/ronta_control/base

.PHONY: all rtl routed layout sizing convert test unit signoff pending cpu-time clean plots \
        crossings over-range offset-seeds threshold-seeds datasheet-plots

all: rtl

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

rtl: $(BUILD)/ronta_control.vvp $(BUILD)/ronta_control.spice

$(BUILD)/ronta_control.vvp: rtl/ronta_control.sv rtl/ronta_control_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/ronta_control_cosim.sv rtl/ronta_control.sv

$(BUILD)/ronta_control.json: rtl/ronta_control.sv rtl/synth.ys
	mkdir -p $(BUILD)
	cp $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(BUILD)/typical.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -s rtl/synth.ys

$(BUILD)/ronta_control.spice: $(BUILD)/ronta_control.json rtl/spice_netlist.py | $(VENV)/bin/python
	$(PYTHON) rtl/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

# ------------------------------------------------------------------------------
# Routed control logic
# ------------------------------------------------------------------------------

routed: $(FLOW)/ronta_control.spice

$(ROUTED)/6_final.v: $(BUILD)/ronta_control.json $(wildcard flow/*)
	TMPDIR=/tmp flow/run.sh $(FLOW)

$(FLOW)/ronta_control.json: $(ROUTED)/6_final.v
	TMPDIR=/tmp yosys -q -l $(FLOW)/read_back.log -p "read_liberty -lib $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $<; hierarchy -check -top ronta_control; write_json $@"

$(FLOW)/ronta_control.spice: $(FLOW)/ronta_control.json $(ROUTED)/6_final.v rtl/spice_netlist.py | $(VENV)/bin/python
	$(PYTHON) rtl/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@ --def $(ROUTED)/6_final.def

# ------------------------------------------------------------------------------
# Python with NumPy and gdstk
# ------------------------------------------------------------------------------

$(VENV)/bin/python:
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -c "import numpy" 2>/dev/null || $(VENV)/bin/pip install -q numpy
	$(VENV)/bin/pip install -q gdstk==1.0.3

# ------------------------------------------------------------------------------
# Residue stage layout
# ------------------------------------------------------------------------------

layout: build/gds/residue_stage.gds

build/gds/residue_stage.gds: layout/residue_stage.py | $(VENV)/bin/python
	$(PYTHON) layout/residue_stage.py $@

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/switch_ron.py
	$(PYTHON) sizing/comparator_delay.py

# ------------------------------------------------------------------------------
# Main job: the eight DC inputs at typical
# ------------------------------------------------------------------------------

convert: rtl
	signoff sim signoff/ronta.toml adc --corner typical --at vin_mv=$(INPUTS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: rtl routed layout | $(VENV)/bin/python
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(PYTHON) layout/rule_check.py build/gds/residue_stage.gds --cell residue_stage | tee build/rule_check.txt
	grep -qx 'lu_b_violations = 0' build/rule_check.txt
	grep -qx 'wide_space_violations = 0' build/rule_check.txt
	$(PYTHON) model/budget.py
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/residue_stage.toml; stage=$$?; \
	signoff run signoff/ronta.toml; whole=$$?; \
	$(PYTHON) signoff/cpu_time.py build/signoff/residue_stage; \
	$(PYTHON) signoff/cpu_time.py build/signoff/ronta; \
	[ $$stage -eq 0 ] && [ $$whole -eq 0 ]

unit: | $(VENV)/bin/python
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: rtl routed layout
	signoff run signoff/residue_stage.toml
	signoff run signoff/ronta.toml

pending:
	@cat signoff/pending

cpu-time:
	$(PYTHON) signoff/cpu_time.py build/signoff/ronta

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Longer runs outside CI, results recorded in doc/
# ------------------------------------------------------------------------------

crossings: rtl layout
	crossings/run.sh
	$(PYTHON) crossings/report.py build/crossings doc/crossings.rst

over-range: rtl layout
	signoff sim signoff/ronta.toml adc --corner typical --at vin_mv=-600,600 --out build/over_range

offset-seeds: layout
	signoff sim signoff/ronta.toml offset --corner typical --samples 30 --out build/offset_seeds

threshold-seeds:
	signoff sim signoff/ronta.toml sub_adc --corner typical --samples 30 --seed 2 --out build/threshold_seeds

# ------------------------------------------------------------------------------
# Datasheet plots (needs matplotlib and the sweeps of make sizing)
# ------------------------------------------------------------------------------

plots: sizing
	$(PYTHON) doc/plots/make_plots.py

datasheet-plots: rtl layout
	$(VENV)/bin/pip install -q matplotlib
	signoff sim signoff/ronta.toml wake --corner typical -j 1 --out build/plots/wake
	signoff sim signoff/ronta.toml model --corner slow -j 1 --out build/plots/model
	$(PYTHON) doc/plots/datasheet_plots.py build/plots/wake build/plots/model
