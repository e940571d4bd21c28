# Swavelo build and check targets
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
PYTHON ?= python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/swavelo.sim.loop/spec/loop/tt

.PHONY: all venv test lock tuning check clean

all: check

# PYTHON ENVIRONMENT
$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# TESTS
test: $(VENV)/stamp
	$(PY) -m pytest -q tests

# TRANSISTOR LOCK RUN AT TYPICAL
lock: $(VENV)/stamp
	signoff sim signoff/swavelo.toml loop --corner tt
	$(PY) doc/plots/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png

# TUNING CURVES AT TYPICAL
tuning: $(VENV)/stamp
	signoff sim signoff/swavelo.toml vco --corner tt
	$(PY) doc/plots/plot_tuning.py build/signoff/swavelo.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_curves.png tt

# FULL CHECK
check: test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
