SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF := PATH="$(CURDIR)/.venv/bin:$$PATH" signoff

.PHONY: all signoff test pytest sizing tables layout extracted extracted_macro plots datasheet crossings mismatch minload bias_range records wire_caps clean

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
# Every block, then the macro that joins them and its LEF, written to build/layout and checked
# by the project's own rule script.
LAYOUT_CELLS := ldo_bias ldo_ea ldo_gain ldo_divider ldo_limit ldo_pass ldo_cout ldo_enable ldo_ready ldo_reverse

layout: $(PYTHON)
	@for cell in $(LAYOUT_CELLS); do \
	  echo "== layout $$cell"; \
	  $(PYTHON) layout/$$cell.py || exit 1; \
	done
	$(PYTHON) layout/ldo.py
	$(PYTHON) layout/lef.py build/layout/ldo.gds build/layout/ldo.lef
	$(PYTHON) layout/rules.py $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/ldo.gds

# EXTRACTED NETLISTS
# Magic's netlists, from signoff's own extraction (layout/extract.toml), with each drawn transistor's fingers merged
# into one device (layout/merge_fingers.py); the configurations simulate these.
extracted: layout
	$(SIGNOFF) extract layout/extract.toml $(LAYOUT_CELLS)
	$(PYTHON) layout/merge_fingers.py build/merged $(LAYOUT_CELLS:%=build/extracted/%.spice)

extracted_macro: layout
	$(SIGNOFF) extract layout/extract.toml ldo
	$(PYTHON) layout/merge_fingers.py build/merged build/extracted/ldo.spice

plots: layout
	$(PYTHON) layout/render.py $(LAYOUT_CELLS) ldo

# SIGN-OFF
# The configurations run side by side, so that the serial steps of one (DRC, extraction) overlap
# the simulations of another. Each log is printed whole once all have ended, and a run that
# leaves no exit status counts as failed.
signoff: sizing extracted extracted_macro
	@mkdir -p build/logs
	@rm -f build/logs/signoff_*
	@for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1; \
	    echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait
	@status=0; \
	for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	cat signoff/pending; \
	exit $$status

# RUNS OUTSIDE CI
# They take the extracted core; VIEW=--schematic takes every block as its schematic.
# Every bench at the crossings of the ranges (sweeps/crossings.toml), one bench at a time.
VIEW ?=
TAG := $(if $(VIEW),_schematic,)
BENCHES := function dc loop load_step psrr startup startup_nobias iq noise inner_step line_step off_ramp

crossings: extracted
	@mkdir -p build/crossings
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench $(VIEW) | tee build/crossings/$${bench}$(TAG).txt || exit 1; \
	done

# 300 mismatch samples of dc at every corner, both supply ends, and 20 of READY's threshold at tt.
mismatch: extracted
	@mkdir -p build/mismatch
	$(SIGNOFF) sim signoff/ldo.toml dc --samples 300 $(VIEW) | tee build/mismatch/dc$(TAG).txt
	$(SIGNOFF) sim sweeps/ready_mismatch.toml ready_output $(VIEW) | tee build/mismatch/ready_output$(TAG).txt

# Loop margins below the specified load range, at every corner and crossing.
minload: extracted
	@mkdir -p build/minload
	$(SIGNOFF) sim sweeps/minload.toml loop_light --at light=1 $(VIEW) | tee build/minload/loop_light$(TAG).txt

# Loop, load step, start-up, the wake-up and the current limit at both ends of the bias current's range, at every corner.
BIAS_BENCHES := loop load_step startup wakeup limit limit_step limit_standing
BIAS_RANGE := 1.5u,2.5u
JOBS ?= 2

bias_range: extracted
	@mkdir -p build/bias_range
	@for bench in $(BIAS_BENCHES); do \
	  $(SIGNOFF) sim signoff/ldo.toml $$bench --at ibias=$(BIAS_RANGE) -j $(JOBS) $(VIEW) \
	    --out build/bias_range/runs_$${bench}$(TAG) | tee build/bias_range/$${bench}$(TAG).txt || exit 1; \
	done

# The loop model at every corner: output over the input and load ranges, PSRR from 100 Hz to
# 10 MHz, margins from no load to 5 mA, and the doublet's RC spread.
records: extracted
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

# Capacitance between blocks in the extracted macro, against the estimates of ldo_open.
wire_caps: extracted extracted_macro
	$(PYTHON) measure/wire_caps.py build/extracted/ldo.spice build/extracted

clean:
	rm -rf build
