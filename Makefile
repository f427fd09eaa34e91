BUILD := build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl layout gains test clean

all: rtl

# LOGIC
rtl: $(BUILD)/gainctl.vvp

$(BUILD)/gainctl.vvp: rtl/gainctl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s gainctl -o $@ $<

$(BUILD):
	mkdir -p $@

# LAYOUT
# The script also renders doc/core_layout.png
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py

# MAIN JOB
# The whole amplifier with its logic, from a supply ramp through the four gains at typical
gains: rtl
	$(SIGNOFF) sim signoff/coolina.toml system --corner tt

# TESTS
test: rtl layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/coolina.toml
	$(SIGNOFF) run signoff/core.toml

clean:
	rm -rf $(BUILD)
