# Whirlo: `make` runs the main job, `make test` the tests. Both install their Python packages first.
PYTHON ?= python3
export PDK ?= sky130A
BUILD := build
DEPS := $(BUILD)/.stamp-deps
PKGS := numpy scipy spicelib gdstk pytest matplotlib
NPROC := $(shell nproc 2>/dev/null || echo 2)

.PHONY: all deps sizing check test clean

all: sizing

# Idempotent: pip skips what is installed; the stamp avoids re-asking every run.
$(DEPS): pyproject.toml
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PKGS)
	@touch $@

deps: $(DEPS)

sizing: $(DEPS)
	$(PYTHON) -m whirlo.sizing

# ROWS may point at another measured-rows file (e.g. tests/cases/rows_pass.csv).
ROWS ?= $(BUILD)/results/rows.csv
check: $(DEPS)
	$(PYTHON) -m whirlo.spec --rows $(ROWS)

test: $(DEPS)
	$(PYTHON) -m pytest

clean:
	rm -rf $(BUILD)
