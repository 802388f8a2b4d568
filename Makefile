# ==============================================================================
# Makefile : set-up, typical run and tests of alfspan
# ==============================================================================

PYTHON  ?= python3
VENV    := .venv
CONFIG  := signoff/alfspan.toml
BENCHES := sparam noise compress settle power headroom network bias

.PHONY: all setup typical unit signoff test plots clean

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

typical: setup
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -E "^(row|$$bench )" || exit 1; \
	done

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

unit: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: unit signoff

# Curves for the datasheet, from the last whole signoff run
plots: setup
	$(VENV)/bin/python doc/plots.py

clean:
	rm -rf build $(VENV)
