PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all signoff test pytest sizing tables clean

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

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
