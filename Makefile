BUILD := build
comma := ,
space := $(subst ,, )

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
OPENVAF ?= openvaf

.PHONY: all rtl logic model layout extracted flow gains crossings sfdr-sweep ranges datasheet test signoff-extracted signoff-schematic signoff-core logic-bench clean

all: rtl model

# LOGIC
rtl: $(BUILD)/gainctl.vvp

$(BUILD)/gainctl.vvp: rtl/gainctl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s gainctl -o $@ $<

$(BUILD):
	mkdir -p $@

# LOGIC BENCH
# The short counts carry the long random run, and the default counts run every directed case.
# The short wake count is below the short settling count and the default one far above it, so
# ready is checked with either count the later.
LOGIC_BENCH := $(BUILD)/logic/gainctl_tb_short.vvp $(BUILD)/logic/gainctl_tb.vvp $(BUILD)/logic/gainctl_reset_tb.vvp

logic-bench: $(LOGIC_BENCH)

logic: $(LOGIC_BENCH)
	$(PYTHON) tools/logic.py $(LOGIC_BENCH)

$(BUILD)/logic/gainctl_tb_short.vvp: rtl/gainctl.sv tb/gainctl_tb.sv | $(BUILD)/logic
	$(IVERILOG) -g2012 -Wall -s gainctl_tb -P gainctl_tb.SETTLE_CYCLES=5 -P gainctl_tb.WAKE_CYCLES=3 \
	    -P gainctl_tb.RANDOM_CYCLES=40000 -P gainctl_tb.SEED=1 -o $@ $^

$(BUILD)/logic/gainctl_tb.vvp: rtl/gainctl.sv tb/gainctl_tb.sv | $(BUILD)/logic
	$(IVERILOG) -g2012 -Wall -s gainctl_tb -P gainctl_tb.RANDOM_CYCLES=10000 -P gainctl_tb.SEED=2 -o $@ $^

$(BUILD)/logic/gainctl_reset_tb.vvp: rtl/gainctl.sv tb/gainctl_reset_tb.sv | $(BUILD)/logic
	$(IVERILOG) -g2012 -Wall -s gainctl_reset_tb -o $@ $^

$(BUILD)/logic:
	mkdir -p $@

# MODEL
model: $(BUILD)/coolina.osdi

$(BUILD)/coolina.osdi: model/coolina.va | $(BUILD)
	$(OPENVAF) $< -o $@

# LAYOUT
# The script also renders doc/core_layout.png
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py

# Magic's netlist of the core, with the followers as the schematic has them (five-terminal
# npn13G2, self-heating off, thermal node on vss) and the shorted dummies left out, because
# the kit's self-heating network stalls the operating point. Magic names the followers' units
# by number and keeps the schematic's name only for a device drawn whole (XQ5), so the edit
# takes any name, and a line it misses fails the target rather than simulate self-heating.
extracted: $(BUILD)/extracted/core_sim.spice

$(BUILD)/extracted/core_sim.spice: $(BUILD)/layout/core.gds spice/core.spice
	$(SIGNOFF) extract signoff/coolina.toml core -D core_extracted=
	sed -e '/^X[0-9]* vss vss vss vss npn13g2 /d' \
	    -e 's/^\(X[0-9A-Z]* [^ ]* [^ ]* [^ ]* [^ ]*\) npn13g2 nx=\([0-9]*\)$$/\1 vss npn13G2_5t Nx=\2 selft=0/' \
	    $(BUILD)/extracted/core.spice > $@.tmp
	! grep -q ' npn13g2 ' $@.tmp
	mv $@.tmp $@

# FLOW
# The stock OpenROAD flow takes gainctl to a routed, filled layout in build/flow, on two
# cores unless NUM_CORES says otherwise
flow:
	$(PYTHON) flow/run.py

# MAIN JOB
# The whole amplifier with its logic, from a supply ramp through the four gains at typical
# on the extracted core. The configuration loads the compiled model, so it is built too.
gains: rtl model extracted
	$(SIGNOFF) sim signoff/coolina.toml system --corner tt

# CROSSINGS
# Each block's shortest benches at the crossings of the ranges, outside CI. A run that misses a
# row exits non-zero, which must not stop the target, because the page lists failures too.
CROSSINGS := slow_cold_3v6 fast_hot_3v0 slow_hot_fast_rc fast_cold_slow_rc fast_cold_3v0_fast_rc
CROSSING_BENCHES := lvlshift headroom gain loop_inner loop_cm loop_diff bw noise startup
CROSSINGS_OUT ?= $(BUILD)/crossings
CROSSINGS_JOBS ?= 2

crossings: rtl layout extracted
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	/usr/bin/time -f "%U %S" -o $(CROSSINGS_OUT)/cpu.txt sh -c 'for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim crossings/coolina.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSINGS_JOBS) \
	        --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1; \
	    done; true'
	$(PYTHON) tools/crossings.py crossings/coolina.toml $(CROSSINGS_OUT) $(CROSSINGS)

# SFDR ACROSS THE BAND
# The model bench fits a card at each corner, then the model alone runs the band beside the
# bench's own transistor runs. A missed row must not stop the target, and every failed point
# is kept in the CSVs as a row.
SWEEP_CORNERS := tt slow_cold slow_hot fast_hot
SWEEP_OUT ?= $(BUILD)/sfdr_sweep
SWEEP_JOBS ?= 2

sfdr-sweep: model
	rm -rf $(SWEEP_OUT)
	mkdir -p $(SWEEP_OUT)
	-$(SIGNOFF) sim signoff/coolina.toml model --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    --schematic --samples 0 -j $(SWEEP_JOBS) --out $(SWEEP_OUT)/runs > $(SWEEP_OUT)/model.log 2>&1
	$(PYTHON) tools/sfdr_sweep.py $(SWEEP_OUT)/runs $(SWEEP_CORNERS)

# INPUT AND OUTPUT RANGES
# The range bench sweeps the sensor's bias and the differential input at the four corners
# with the core extracted, outside CI. A run that fails must not stop the target, because
# tools/ranges.py writes every sweep that it cannot read as a failed row and then exits 1.
RANGES_CORNERS := tt slow_cold slow_hot fast_hot
RANGES_OUT ?= $(BUILD)/ranges
RANGES_JOBS ?= 2
RANGES_REVISION ?= $(shell git describe --always --dirty)

ranges: model extracted
	rm -rf $(RANGES_OUT)
	mkdir -p $(RANGES_OUT)
	-$(SIGNOFF) sim tools/ranges.toml ranges --corner $(subst $(space),$(comma),$(RANGES_CORNERS)) \
	    --samples 0 -j $(RANGES_JOBS) --out $(RANGES_OUT)/runs > $(RANGES_OUT)/ranges.log 2>&1
	$(PYTHON) tools/ranges.py $(RANGES_OUT)/runs $(RANGES_CORNERS) --revision $(RANGES_REVISION)

# DATASHEET
# Tables and plots from the runs that make test leaves in build/signoff, and the sweep
DATASHEET_RUN ?= signoff run at $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) doc/datasheet.py --run "$(DATASHEET_RUN)"

# TESTS
# The three sign-off runs go together, so that the short benches of one fill the cores while
# the long transients of another finish. Each prints its report when it ends.
SIGNOFF_RUNS := signoff-extracted signoff-schematic signoff-core

test: rtl model logic-bench layout extracted
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -j3 --output-sync=target $(SIGNOFF_RUNS)

signoff-extracted:
	$(SIGNOFF) run signoff/coolina.toml

signoff-schematic:
	$(SIGNOFF) run signoff/coolina.toml -D view=schematic -D core_layout= -D core_extracted=

signoff-core:
	$(SIGNOFF) run signoff/core.toml

clean:
	rm -rf $(BUILD)
