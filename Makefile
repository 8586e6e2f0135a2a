# sar_adc build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all logic tables switches demo check test signoff clean

all: logic

logic: build/sar_ctrl.spice

build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: $(HD_LIB)
	mkdir -p build/lib
	cp $< $@

build/sar_ctrl.json: rtl/sar_ctrl.sv rtl/synth.ys build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth.log rtl/synth.ys

build/sar_ctrl.spice: build/sar_ctrl.json sar/spice_netlist.py
	$(PYTHON) sar/spice_netlist.py build/sar_ctrl.json $(HD_SPICE) $@

tables:
	$(PYTHON) sar/gmid.py --out build/tables

switches:
	$(PYTHON) sar/switches.py

demo: logic
	signoff sim signoff/sar_adc.toml conversion_fast --corner tt

test:
	$(PYTHON) -m pytest -q tests

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: logic test
	set -e; for config in $(CONFIGURATIONS); do signoff run $$config; done

clean:
	rm -rf build
