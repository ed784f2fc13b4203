# Whirlo: `make` runs the main job, `make test` the tests. Both install their Python packages first.
PYTHON ?= python3
export PDK ?= sky130A
BUILD := build
DEPS := $(BUILD)/.stamp-deps
PKGS := numpy scipy spicelib gdstk pytest matplotlib
NPROC := $(shell nproc 2>/dev/null || echo 2)

.PHONY: all deps sizing sim corners corners-full mc mc-full check datasheet views test clean

# The main job: hand sizing, every bench at typical and at the ci corners, layouts with DRC and LVS,
# the long forms of the whole-top transient benches (sim-benches), the checker and the datasheet. It fails when any spec row fails or has no measurement.
all: sizing corners sim-benches drc lvs area check datasheet

# Idempotent: pip skips what is installed; the stamp avoids re-asking every run.
$(DEPS): pyproject.toml
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PKGS)
	@touch $@

deps: $(DEPS)

sizing: $(DEPS)
	$(PYTHON) -m whirlo.sizing

# Benches (whirlo/benches/tb_*.py) over a corner set of spec/corners.toml, in parallel over nproc; rows
# into build/results/parts/ and merged into build/results/rows.csv.
BENCHES ?= all
sim: models
	$(PYTHON) -m whirlo.flow --set typ --benches $(BENCHES)
corners: models
	$(PYTHON) -m whirlo.flow --set ci --benches $(BENCHES)
corners-full: models
	$(PYTHON) -m whirlo.flow --set full --benches $(BENCHES) --long
MC_BENCHES ?= tb_mismatch
mc: models
	$(PYTHON) -m whirlo.flow --set mc --benches $(MC_BENCHES)
mc-full: models
	$(PYTHON) -m whirlo.flow --set mc-full --benches $(MC_BENCHES)

# CI's flow share (issue 4/8): every bench at the ci corners, the 20-seed Monte Carlo, then the datasheet
# regenerated from exactly those rows; it fails when a row of the table has no value. The checker runs last
# (make check) so that the datasheet is written even when a row fails.
.PHONY: ci-flow
ci-flow: corners mc
	$(PYTHON) -m whirlo.views.datasheet
	$(PYTHON) -m whirlo.checker --rows $(BUILD)/results/rows.csv

# Area row: the top cell's drawn boundary (prints every block's area meanwhile).
.PHONY: area
area: $(DEPS)
	$(PYTHON) -m whirlo.area

# Datasheet and hand-over views, generated from the measured rows.
datasheet: $(DEPS)
	$(PYTHON) -m whirlo.views.datasheet
views: $(DEPS)
	$(PYTHON) -m whirlo.views.build

# ROWS may point at another measured-rows file (e.g. tests/cases/rows_pass.csv).
ROWS ?= $(BUILD)/results/rows.csv
check: $(DEPS)
	$(PYTHON) -m whirlo.checker --rows $(ROWS)

# Prints the time per stage (test file) at the end (whirlo/ci_times.py; table also in build/ci/times.json).
test: $(DEPS)
	$(PYTHON) -m pytest -p whirlo.ci_times --durations=25

clean:
	rm -rf $(BUILD)

# --- simulation infrastructure and oscillator core (issue 3; owner: core helper) ---
.PHONY: models sim-core
# Slim per-corner model includes in build/models/ (kit files referenced in place).
models: $(DEPS)
	$(PYTHON) -m whirlo.models

# Core benches: negative resistance (AC) and the full-Q chirp injection and hand-over, with their tests.
sim-core: models
	$(PYTHON) -m pytest tests/test_sim.py tests/test_measure.py tests/test_bench_core.py
.PHONY: startup-corners chirp-range
# Full-Q start-up to VALID at the ci corners and with the max-ESR crystal (long: ~1 h on 2 cores);
# build/results/startup_corners.json
startup-corners: models
	$(PYTHON) -m pytest -s tests/slow_startup_corners.py
# Chirp oscillator range over all 45 corners (covers fs everywhere); build/results/chirp_range.json
chirp-range: models
	$(PYTHON) -m pytest -s tests/slow_chirp_range.py
# --- end issue 3 block ---

# --- layout: primitives and every block, with their sign-off (DRC KLayout + Magic, LVS netgen) ---
.PHONY: layout drc lvs
layout: $(DEPS)
	$(PYTHON) -m whirlo.layout.catalog

# One line per cell: cell, KLayout DRC count, Magic DRC count, LVS result, area um^2; exit 1 on error.
drc: layout
	$(PYTHON) -m whirlo.verify.signoff drc

lvs: layout
	$(PYTHON) -m whirlo.verify.signoff lvs
# --- end issue 5 block ---

# --- issue 3 block: PTAT bias and RMS detector (owner: detector helper) ---
# Bias start-up/leakage and detector Bessel law, regulated and valid amplitudes over tt/ss/ff x -40/27/125 C;
# figures in build/results/detector_figures.json.
.PHONY: sim-detector
sim-detector: models
	$(PYTHON) -m pytest tests/test_bias.py tests/test_detector.py
# --- end issue 3 detector block ---

# netlist/cap_bank.spice is generated from the spec by the bank's layout generator.
.PHONY: cap-bank-netlist
cap-bank-netlist: $(DEPS)
	$(PYTHON) -m whirlo.layout.cap_bank netlist

# --- issue 3 block: clock-valid comparator and output squarer (owner: valid/squarer helper) ---
# VALID thresholds, hysteresis, blanking and EN-off over the ci corners + ff/125C and ss/-40C through the
# real bias and detector; squarer duty/edges/current at 0.4-0.8 Vpp; planted faults in each test file.
.PHONY: sim-valid-squarer
sim-valid-squarer: models
	$(PYTHON) -m pytest tests/test_valid.py tests/test_squarer.py
# --- end issue 3 valid/squarer block ---

# --- issue 6 block: parasitic extraction and post-layout sign-off (owner: pex helper) ---
# pex: Magic R+C extraction (LVS-gated) into build/pex/netlist/, a folder the benches run in place of
# netlist/ (MANIFEST.json says extracted or block-extracted). pex-report: loads, trim steps, C3, added loss
# and pulling from extraction against the sizing table (~25 s). postlayout: both, then the benches at the ci
# corners on that folder and the checker with every post-layout row beside the schematic one.
.PHONY: pex pex-report postlayout
PEX_SET ?= ci
PEX_BENCHES ?= all
pex: $(DEPS)
	$(PYTHON) -m whirlo.verify.pex
pex-report: models
	$(PYTHON) -m whirlo.verify.pex_report
postlayout: models sizing
	$(PYTHON) -m whirlo.verify.pex_postlayout --set $(PEX_SET) --benches $(PEX_BENCHES)
# --- end issue 6 block ---

# --- issue 7: planted faults CI must catch (owner: faults helper) ---
# Each fault planted in a copy under build/, its checks run with the clean design as control (tt only,
# smallest cells); one line per fault, CAUGHT or ESCAPED; exit 1 if any escaped. tests/test_faults.py runs
# the same in `make test`.
.PHONY: faults
faults: models
	$(PYTHON) -m whirlo.faults
# --- end issue 7 block ---

# --- issue 3/4 block: enable cycles, line step, trim readback (owner: benches helper) ---
# CI forms in `make test` (tests/test_tb_*.py; the start-up's is the core run with its t_valid prediction in
# tests/test_bench_core.py); the long forms of the whole-top transients (full-Q start-up to VALID, 32-code readback,
# enable/disable cycles, supply steps, each with its planted faults) here: tests/slow_tb_*.py.
# `make corners BENCHES=tb_readback,...` for corners.
.PHONY: sim-benches
sim-benches: models
	$(PYTHON) -m pytest tests/slow_tb_startup.py tests/slow_tb_readback.py tests/slow_tb_enable_cycles.py tests/slow_tb_linestep.py
# --- end benches block ---

# --- period jitter, long form (tb_jitter; test_tb_jitter holds the row at tt on a shorter run) ---
.PHONY: jitter
# 240 periods per ci corner with the 95 % interval of the rms; fails when an upper bound exceeds the row.
jitter: models
	$(PYTHON) -m whirlo.benches.tb_jitter --set ci
