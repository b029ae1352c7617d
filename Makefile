# ==============================================================================
# Makefile - Biotex build, lane and sign-off targets
# ==============================================================================

PYTHON   ?= python3
JOBS     ?= $(shell nproc)
BUILD    := build
SIGNOFF  := signoff
APT_PKGS := cmake g++ make python3 python3-pip rsync
PIP_PKGS := numpy matplotlib
LANE_RUN := $(BUILD)/signoff/lane.sim.lane/spec/lane/tt
MODEL_RUN := $(BUILD)/signoff/lane.sim.model/spec/model/tt
CONFIGS  := signoff/lane.toml signoff/output_stage.toml
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all deps gds measure model layout layout-plot lane driver driver-search trim-plot trim-seeds level-plot channel-plot test unit signoff pending crossed clean

all: measure model

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps: $(BUILD)/.deps

$(BUILD)/.deps:
	@mkdir -p $(BUILD)
	@if command -v apt-get >/dev/null 2>&1 && [ "$$(id -u)" = 0 ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PKGS) >/dev/null; \
	else \
	  echo "deps: not root or no apt-get; assuming $(APT_PKGS) are installed"; \
	fi
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore $(PIP_PKGS)
	@for tool in ngspice $(SIGNOFF) verilator iverilog yosys klayout magic netgen; do \
	  command -v $$tool >/dev/null || { echo "deps: $$tool is missing"; exit 1; }; \
	done
	@touch $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

measure: deps
	cmake -S measure -B $(BUILD)/measure -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/measure -j $(JOBS)

model: deps
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j $(JOBS)

# ------------------------------------------------------------------------------
# Drawn output core
# ------------------------------------------------------------------------------
# Magic's extraction writes one transistor per finger, so the netlist that
# the benches simulate is the same extraction with parallel fingers merged.

gds: deps
	@mkdir -p $(BUILD)/layout
	$(KLAYOUT) -rd output=$(BUILD)/layout/output_core.gds -r layout/output_core.py

# Magic's extraction is taken with the configuration's own netlist left out,
# because that netlist is what the merge below writes.
layout: gds
	$(SIGNOFF) extract -D core_netlist= signoff/output_stage.toml output_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/output_core.spice $(BUILD)/layout/output_core.spice

layout-plot: deps
	@mkdir -p $(BUILD)/layout
	$(KLAYOUT) -rd output=$(BUILD)/layout/output_core.gds -rd png=doc/plots/layout.png -r layout/output_core.py

# ------------------------------------------------------------------------------
# Lane at typical
# ------------------------------------------------------------------------------

lane: measure model
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt
	$(PYTHON) benches/plot_eye.py $(LANE_RUN) doc/plots/eye_tt.png

trim-plot: model
	$(SIGNOFF) sim signoff/lane.toml model --corner tt
	$(BUILD)/model/logic/biotex_trim --params $(MODEL_RUN)/model_params --trace $(BUILD)/trim_tt.txt
	$(PYTHON) benches/plot_trim.py $(BUILD)/trim_tt.txt tt doc/plots/trim_tt.png

driver: measure model
	$(SIGNOFF) sim signoff/lane.toml driver --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/driver_tt

driver-search: measure model
	$(SIGNOFF) sim signoff/lane.toml driver --corner tt,slow_cold --samples 2 -j 1 --out $(BUILD)/signoff/driver_codes
	$(SIGNOFF) sim benches/driver_search.toml driver_search --corner tt,slow_cold --samples 2 -j 2 --out $(BUILD)/signoff/driver_search

# Ten mismatch seeds of their own (signoff's second draw), then the trim
# rule on every plant. The summary is build/trim_seeds.txt.
trim-seeds: measure model
	-$(SIGNOFF) sim signoff/lane.toml driver --corner tt,slow_cold --samples 10 --seed 1 -j 3 --out $(BUILD)/signoff/trim_seeds
	$(PYTHON) benches/trim_cycle.py --rtl $(BUILD)/model/logic/biotex_trim --summary $(BUILD)/trim_seeds.txt \
	  $(BUILD)/signoff/trim_seeds/spec/driver/*/ > $(BUILD)/trim_seeds.log

level-plot: measure model
	$(SIGNOFF) sim signoff/lane.toml driver --corner slow,tt,slow_cold,fast --samples 5 -j 3 --out $(BUILD)/signoff/driver_levels
	$(PYTHON) benches/plot_levels.py --label "signoff sim signoff/lane.toml driver --corner slow,tt,slow_cold,fast --samples 5 -j 3" $(BUILD)/signoff/driver_levels doc/plots/level_ratio.png

channel-plot: deps
	$(PYTHON) channel/plot_loss.py doc/plots/channel_loss.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: layout unit signoff pending

unit: measure model
	ctest --test-dir $(BUILD)/measure --output-on-failure
	ctest --test-dir $(BUILD)/model -L model --output-on-failure
	$(PYTHON) benches/step_record_test.py

# Every configuration runs, and a failure in one fails the target at the end.
signoff: measure model layout
	@status=0; for config in $(CONFIGS); do \
	  echo "$(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Block benches at crossed corners, outside CI
# ------------------------------------------------------------------------------
# Two ngspice runs at a time. Logs go to build/crossed, and the last lines
# give one summary line per run.

crossed: deps
	JOBS=2 LOGS=$(BUILD)/crossed benches/crossed/run.sh

clean:
	rm -rf $(BUILD)
