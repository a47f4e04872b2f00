# kaybiq: benches, measurements and sign-off.

CONFIG := signoff/kaybiq.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := ac dc noise idd wake startup tester cfloop pulse thd offset window op supply
CORNER ?= tt

.PHONY: setup test unit signoff job bench plots crossings clean $(BENCHES)

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# TESTS
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# MAIN JOB
# The pulse bench at typical prints the ambient and LED samples of both wake cycles.
job: setup
	signoff sim $(CONFIG) pulse --corner tt

# ONE BENCH AT ONE CORNER
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# RECORDS
# Plots come from the folders of the last full sign-off run.
plots: setup
	PYTHONPATH=. $(PYTHON) scripts/plots.py

# The block benches at the crossings of the supply, temperature and passive ranges, once, outside CI.
crossings: setup
	signoff run runs/crossings.toml

clean:
	rm -rf build spec
