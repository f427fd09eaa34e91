BUILD := build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl gains test clean

all: rtl

# LOGIC
rtl: $(BUILD)/gainctl.vvp

$(BUILD)/gainctl.vvp: rtl/gainctl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s gainctl -o $@ $<

$(BUILD):
	mkdir -p $@

# MAIN JOB
# The whole amplifier with its logic, from a supply ramp through the four gains at typical
gains: rtl
	$(SIGNOFF) sim signoff/coolina.toml system --corner tt

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/coolina.toml

clean:
	rm -rf $(BUILD)
