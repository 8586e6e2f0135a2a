# sar_adc build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all setup logic cosim layout tables switches demo crossings mismatch long_reset plots area check test signoff clean

all: logic cosim layout

# pinned Python packages, for the interpreter in PYTHON
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

logic: build/sar_ctrl.spice

build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: $(HD_LIB)
	mkdir -p build/lib
	cp $< $@

build/sar_ctrl.json: rtl/sar_ctrl.sv rtl/synth.ys build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth.log rtl/synth.ys

build/sar_ctrl.spice: build/sar_ctrl.json sar/spice_netlist.py
	$(PYTHON) sar/spice_netlist.py build/sar_ctrl.json $(HD_SPICE) $@

cosim: build/sar_ctrl.vvp

# Icarus image of sar_ctrl for d_cosim. A 1 ps precision gave time-reversal errors at clock edges.
build/sar_ctrl.vvp: rtl/timescale.sv rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/timescale.sv rtl/sar_ctrl.sv

layout: build/gds/dac_core.gds

build/gds/dac_core.gds: layout/dac_core.py spice/dac_core.spice | setup
	mkdir -p build/gds
	$(PYTHON) layout/dac_core.py $@

tables:
	$(PYTHON) sar/gmid.py --out build/tables

switches:
	$(PYTHON) sar/switches.py

# One-off runs at the crossings of the specification's ranges, under mismatch and after a long
# reset, recorded in doc/crossings.rst
ONEOFF := signoff/oneoff/sar_adc_oneoff.toml
CROSSING_CORNERS := slow_cold,fast_hot_low_supply,fast_devices_slow_passives,slow_devices_fast_passives
SKEWED_CORNERS := slow_nmos_fast_pmos_hot,fast_nmos_slow_pmos_hot

crossings: all
	signoff sim $(ONEOFF) stability --corner $(CROSSING_CORNERS),slow_hot --out build/crossings/stability
	signoff sim $(ONEOFF) settling --corner $(CROSSING_CORNERS),fast_hot,slow_hot --out build/crossings/settling
	signoff sim $(ONEOFF) settling_slow --corner slow_hot --out build/crossings/settling_slow
	signoff sim $(ONEOFF) summing --corner $(CROSSING_CORNERS),$(SKEWED_CORNERS) --out build/crossings/summing
	signoff sim $(ONEOFF) steps --corner $(CROSSING_CORNERS),$(SKEWED_CORNERS) --out build/crossings/steps
	signoff sim $(ONEOFF) halving --corner $(CROSSING_CORNERS) --out build/crossings/halving
	signoff sim $(ONEOFF) nine_levels_fast --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/nine_levels_fast
	signoff sim $(ONEOFF) conversion_slow --corner fast_hot_low_supply --out build/crossings/conversion_slow
	signoff sim $(ONEOFF) top_of_range --corner fast_hot,fast_hot_low_supply --out build/crossings/top_of_range

mismatch: all
	signoff sim $(ONEOFF) nine_levels_fast --corner tt --samples 4 --out build/mismatch

long_reset: all
	signoff sim $(ONEOFF) long_reset --corner fast_hot,fast_hot_low_supply --out build/long_reset

# Datasheet plots from the run folders that `make check` leaves; needs matplotlib
plots:
	$(PYTHON) doc/plots.py --runs build/signoff/sar_adc/spec --out doc

area: build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(PYTHON) sar/area.py build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib spice/ota.spice \
		spice/comparator.spice spice/phase_gen.spice spice/sar_adc.spice \
		--blocks dac_core,ota,comparator,phase_gen,sar_ctrl

demo: setup all
	signoff sim $(ONEOFF) nine_levels_fast --corner tt --samples 0 --out build/demo

test: setup
	$(PYTHON) -m pytest -q tests

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff runs three testbench runs at a time, fewer on a smaller machine. The whole-circuit
# runs fill the machine for most of a check, and with eight at a time each ran 1.8 times slower
# than alone: conversion_fast passed its time limit, and conversion_slow and the offset samples
# came within seconds of theirs. With three the check takes longer but each run stays inside its
# limit
# (doc/notes/whole-circuit-run-time.rst).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))

check: setup all test
	set -e; for config in $(CONFIGURATIONS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

clean:
	rm -rf build
