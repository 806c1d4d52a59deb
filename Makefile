PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all signoff test pytest sizing tables crossings mismatch minload clean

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

# SIGN-OFF
signoff: sizing
	@for config in $(RUN_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run $$config || exit 1; \
	done
	@cat signoff/pending

# RUNS OUTSIDE CI
# Every bench at the crossings of the ranges (sweeps/crossings.toml), one bench at a time.
BENCHES := function dc loop load_step psrr startup startup_nobias iq noise inner_step

crossings:
	@mkdir -p build/crossings
	@for bench in $(BENCHES); do \
	  signoff sim sweeps/crossings.toml $$bench | tee build/crossings/$$bench.txt || exit 1; \
	done

# 300 mismatch samples of dc at every corner, both supply ends.
mismatch:
	@mkdir -p build/mismatch
	signoff sim signoff/ldo.toml dc --samples 300 | tee build/mismatch/dc.txt

# Loop margins below the specified load range, at every corner and crossing.
minload:
	@mkdir -p build/minload
	signoff sim sweeps/minload.toml loop_light --at light=1 | tee build/minload/loop_light.txt

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
