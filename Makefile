# ==============================================================================
# Makefile  Ronta build, conversion, tests and sign-off
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
INPUTS    = -493,-312,-131,-12,7,187,372,488
BUILD     = build/rtl

.PHONY: all rtl layout sizing convert test unit signoff pending cpu-time clean plots \
        crossings over-range offset-seeds threshold-seeds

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

$(BUILD)/ronta_control.spice: $(BUILD)/ronta_control.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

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

test: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(PYTHON) model/budget.py
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/ronta.toml; status=$$?; \
	$(PYTHON) signoff/cpu_time.py build/signoff/ronta; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: rtl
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

crossings: rtl
	crossings/run.sh
	$(PYTHON) crossings/report.py build/crossings doc/crossings.rst

over-range: rtl
	signoff sim signoff/ronta.toml adc --corner typical --at vin_mv=-600,600 --out build/over_range

offset-seeds:
	signoff sim signoff/ronta.toml offset --corner typical --samples 30 --out build/offset_seeds

threshold-seeds:
	signoff sim signoff/ronta.toml sub_adc --corner typical --samples 30 --seed 2 --out build/threshold_seeds

# ------------------------------------------------------------------------------
# Datasheet plots (needs matplotlib and the sweeps of make sizing)
# ------------------------------------------------------------------------------

plots: sizing
	$(PYTHON) doc/plots/make_plots.py
