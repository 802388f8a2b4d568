# ==============================================================================
# Makefile : set-up, typical run and tests of alfspan
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV       := .venv
CONFIG     := signoff/alfspan.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES    := sparam noise compress settle power headroom network bias
LAYOUT     := build/gds/alfspan_core.gds

.PHONY: all setup typical unit signoff test crossings plots layout gds layout-png clean

all: test

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# amplifier at typical
# ------------------------------------------------------------------------------

typical: setup layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -E "^(row|$$bench )" || exit 1; \
	done

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

unit: setup
	$(VENV)/bin/python -m pytest -q tests

# Every configuration runs whole, and a failing one stops the target
signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# Every bench once at the six crossings on the extracted core, outside CI
CROSSINGS := fast_hot_low slow_cold_high slowhbt_fastrc_cold slowhbt_fastrc_hot fasthbt_slowrc_cold fasthbt_slowrc_hot
JOBS      ?= 6

crossings: setup layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do echo $$bench $$corner; done; done | \
		xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
			--out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1 || exit 255'
	@cat build/crossings/*.log | grep "^row" | tee build/crossings/rows.txt

# Curves for the datasheet, from the last whole signoff run
plots: setup
	$(VENV)/bin/python doc/plots.py

# ------------------------------------------------------------------------------
# layout of the core
# ------------------------------------------------------------------------------

# Always redrawn, because the script takes seconds and a patched script must never meet an older GDS
layout:
	$(PYTHON_EXE) layout/alfspan_core.py $(LAYOUT)

gds: layout

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/alfspan_core.png

clean:
	rm -rf build $(VENV)
