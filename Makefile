# swath-front build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQUENCER := $(BUILD)/synth/wake_sequencer.spice

.PHONY: all setup sequencer layout layout-plot rtl-test pytest signoff typical bench test clean

all: setup sequencer

# Python for the measurement scripts
$(VENV)/done: requirements.txt
	@echo "setting up $(VENV)"
	python3 -m venv $(VENV) 2>/dev/null || /usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/done

# Sequencer as kit cells, then as a SPICE subcircuit
$(BUILD)/synth/wake_sequencer.json: rtl/wake_sequencer.sv flow/synth_sequencer.tcl
	@mkdir -p $(BUILD)/synth
	@echo "synthesising the wake-up sequencer"
	SYNTH_OUT=$(BUILD)/synth TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -c flow/synth_sequencer.tcl

$(SEQUENCER): $(BUILD)/synth/wake_sequencer.json scripts/netlist_spice.py $(VENV)/done
	$(PYTHON) scripts/netlist_spice.py $< $(CELL_SPICE) --top wake_sequencer --out $@

sequencer: $(SEQUENCER)

# Slice bank layout from the kit's device generators. Magic ends a batch script at its first
# error without a failing status, so the GDS is removed first and must exist afterwards.
LAYOUT := $(BUILD)/layout/slice_bank.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

$(LAYOUT): layout/slice_bank.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice_bank.tcl </dev/null
	test -s $@

layout: $(LAYOUT)

# Picture of the layout for the documentation
layout-plot: $(LAYOUT)
	klayout -zz -rd gds=$(LAYOUT) -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
		-rd png=doc/slice_bank_layout.png -r layout/plot_layout.py

# Sequencer reset test in Icarus
rtl-test: $(VENV)/done
	$(PYTHON) -m pytest -q tests/test_sequencer.py

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# Every configuration, whole
signoff: setup sequencer layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# The unit at typical: conversion gain, power and I/Q phase
typical: setup sequencer
	signoff sim signoff/swath_front.toml conversion_gain --corner tt

# One bench at one corner while working: make bench BENCH=noise CORNER=ss_hot
BENCH ?= conversion_gain
CORNER ?= tt
bench: setup sequencer
	signoff sim signoff/swath_front.toml $(BENCH) --corner $(CORNER)

test: pytest signoff

clean:
	rm -rf $(BUILD)
