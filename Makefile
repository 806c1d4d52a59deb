SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF := PATH="$(CURDIR)/.venv/bin:$$PATH" signoff

.PHONY: all signoff test pytest sizing tables layout plots datasheet crossings mismatch minload bias_range records clean

all: signoff

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# GM/ID TABLES AND SIZES
tables: $(PYTHON)
	$(PYTHON) sizing/sweep.py --corner all

sizing: tables
	$(PYTHON) sizing/size.py
	$(PYTHON) sizing/size.py --corner ss_cold

# LAYOUT
# The drawn core, written to build/layout and checked by the project's own rule script.
LAYOUT_CELLS := ldo_ea ldo_gain ldo_divider ldo_enable

layout: $(PYTHON)
	@for cell in $(LAYOUT_CELLS); do \
	  echo "== layout $$cell"; \
	  $(PYTHON) layout/$$cell.py || exit 1; \
	done
	$(PYTHON) layout/rules.py $(LAYOUT_CELLS:%=build/layout/%.gds)

plots: layout
	$(PYTHON) layout/render.py $(LAYOUT_CELLS)

# SIGN-OFF
signoff: sizing layout
	@for config in $(RUN_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@cat signoff/pending

# RUNS OUTSIDE CI
# They take the extracted core; VIEW=--schematic takes every block as its schematic.
# Every bench at the crossings of the ranges (sweeps/crossings.toml), one bench at a time.
VIEW ?=
TAG := $(if $(VIEW),_schematic,)
BENCHES := function dc loop load_step psrr startup startup_nobias iq noise inner_step line_step

crossings: layout
	@mkdir -p build/crossings
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench $(VIEW) | tee build/crossings/$${bench}$(TAG).txt || exit 1; \
	done

# 300 mismatch samples of dc at every corner, both supply ends.
mismatch: layout
	@mkdir -p build/mismatch
	$(SIGNOFF) sim signoff/ldo.toml dc --samples 300 $(VIEW) | tee build/mismatch/dc$(TAG).txt

# Loop margins below the specified load range, at every corner and crossing.
minload: layout
	@mkdir -p build/minload
	$(SIGNOFF) sim sweeps/minload.toml loop_light --at light=1 $(VIEW) | tee build/minload/loop_light$(TAG).txt

# Loop, load step, start-up and the current limit at both ends of the bias current's range, at every corner.
BIAS_BENCHES := loop load_step startup limit limit_step
BIAS_RANGE := 1.5u,2.5u
JOBS ?= 2

bias_range: layout
	@mkdir -p build/bias_range
	@for bench in $(BIAS_BENCHES); do \
	  $(SIGNOFF) sim signoff/ldo.toml $$bench --at ibias=$(BIAS_RANGE) -j $(JOBS) $(VIEW) \
	    --out build/bias_range/runs_$${bench}$(TAG) | tee build/bias_range/$${bench}$(TAG).txt || exit 1; \
	done

# The loop model at every corner: output over the input and load ranges, PSRR from 100 Hz to
# 10 MHz, margins from no load to 5 mA, and the doublet's RC spread.
records: layout
	@mkdir -p build/records
	$(SIGNOFF) sim sweeps/records.toml records | tee build/records/records.txt
	$(PYTHON) model/plot_records.py | tee build/records/summary.txt

# DATASHEET
# Curves of the extracted core at tt from the benches of signoff/ldo.toml, and the layout pictures.
datasheet: plots
	PATH="$(CURDIR)/.venv/bin:$$PATH" $(PYTHON) doc/plots.py

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
