# ==============================================================================
# Makefile : set-up, typical run and tests of alfspan
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV       := .venv
CONFIG     := signoff/alfspan.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES    := sparam noise compress settle sbstep power headroom network bias
LAYOUT     := build/gds/alfspan_core.gds

.PHONY: all setup typical unit signoff test crossings plots views iip3 iref layout gds layout-png model-test \
        coils em coil-models coil-swap clean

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
signoff: setup layout coils
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit model-test signoff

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

# Touchstone views of every corner, from the last whole signoff run
views: setup
	$(VENV)/bin/python -m meas.views build/signoff/alfspan/spec build/views

# Two-tone intercept at 5 GHz on the extracted core at typical, outside CI
iip3: setup layout
	@signoff sim benches/iip3.toml iip3 --corner tt --samples 0 -j 1 --out build/iip3 > build/iip3.log 2>&1 || \
		{ cat build/iip3.log; exit 1; }
	@grep "^iip3 " build/iip3.log

# S-parameters and noise at typical with IREF 10% low and high, outside CI
iref: setup layout
	@signoff sim $(CONFIG) sparam noise --corner tt --samples 0 --at iref_ua=90,110 -j 4 --out build/iref \
		> build/iref.log 2>&1 || { cat build/iref.log; exit 1; }
	@grep -E "^row (s21|s11|noise)" build/iref.log

# ------------------------------------------------------------------------------
# real-number model
# ------------------------------------------------------------------------------

MODEL_BUILD := build/model-test
MODEL_CASES := tests/cases
MODEL_TB    := $(MODEL_BUILD)/alfspan_tb.vvp
MODEL_TONE  := $(MODEL_BUILD)/alfspan_tone.vvp

# The bench must print its pass line, a garbled parameter file must stop the
# model with a non-zero exit, and the tone driver must write its table
model-test:
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -o $(MODEL_TB) model/alfspan.sv model/alfspan_tb.sv
	iverilog -g2012 -Wall -o $(MODEL_TONE) model/alfspan.sv model/alfspan_tone.sv
	@vvp -n $(MODEL_TB) +params=$(MODEL_CASES)/model_params.txt > $(MODEL_BUILD)/bench.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/bench.log; \
		[ $$status -eq 0 ] && grep -qx "model-test: PASS" $(MODEL_BUILD)/bench.log
	@if vvp -n $(MODEL_TB) +params=$(MODEL_CASES)/model_params_garbled.txt > $(MODEL_BUILD)/garbled.log 2>&1; then \
		cat $(MODEL_BUILD)/garbled.log; echo "model-test: the garbled parameter file was accepted"; exit 1; \
	fi; \
	grep -q "expected key settle_down" $(MODEL_BUILD)/garbled.log || \
		{ cat $(MODEL_BUILD)/garbled.log; echo "model-test: the garbled parameter file failed for another reason"; exit 1; }; \
	echo "model-test: the garbled parameter file stops the model"
	@vvp -n $(MODEL_TONE) +params=$(MODEL_CASES)/model_params.txt +out=$(MODEL_BUILD)/tone.txt \
		+amp=0.03 +down_ns=5 +up_ns=10 +stop_ns=20 +sb=1 > $(MODEL_BUILD)/tone.log 2>&1 || \
		{ cat $(MODEL_BUILD)/tone.log; echo "model-test: the tone driver failed"; exit 1; }; \
	[ "$$(head -n 1 $(MODEL_BUILD)/tone.txt)" = "time_ps rfout lp sb" ] && grep -q " 1 1$$" $(MODEL_BUILD)/tone.txt || \
		{ echo "model-test: the tone driver's table lacks its header or its low-power rows with SB"; exit 1; }; \
	echo "model-test: the tone driver writes its table"

# ------------------------------------------------------------------------------
# layout of the core
# ------------------------------------------------------------------------------

# Always redrawn, because the script takes seconds and a patched script must never meet an older GDS
layout:
	$(PYTHON_EXE) layout/alfspan_core.py $(LAYOUT)

gds: layout

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/alfspan_core.png

# ------------------------------------------------------------------------------
# drawn coils, their EM solves and models
# ------------------------------------------------------------------------------

EM_VENV := build/em/venv
COILS   := coil_t2 coil_lin coil_t1

# Drawn at the lumped values, with their EM frames and ports
coils:
	$(PYTHON_EXE) layout/coils.py

$(EM_VENV)/.installed: em/requirements.txt
	$(PYTHON) -m venv $(EM_VENV)
	$(EM_VENV)/bin/pip install --quiet --disable-pip-version-check -r em/requirements.txt
	touch $@

# One Palace solve at a time, each on 4 ranks and up to 13 GB, outside CI
em: $(EM_VENV)/.installed coils
	@for coil in $(COILS); do $(EM_VENV)/bin/python -m em.solve $$coil || exit 1; done

# Regenerates the committed cells/coil_models.spice and cells/coil_lin_layout.spice
# from the last make em
coil-models: setup
	$(VENV)/bin/python -m em.fit build/em/coils.json cells/coil_models.spice

# Every row at typical with one coil at a time on its model, outside CI
coil-swap: setup layout
	$(VENV)/bin/python -m em.swap 4

clean:
	rm -rf build $(VENV)
