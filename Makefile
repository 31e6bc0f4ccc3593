# Huixt lane: benches, block runs and tests, run from the repository root.
SHELL := /bin/bash
PYTHON_BASE ?= python3.11
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
FRAGMENTS := $(sort $(wildcard mk/*.mk))

# Every recipe runs under the project's Python environment once it exists.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# One thread a process: tests and benches run side by side on all the cores.
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all help venv test pytest signoff $(CONFIG_RUNS)
all: help

help:
	@echo "make venv    Python environment in $(VENV) from requirements.txt ($(PYTHON_BASE))"
	@echo "make lane    PRBS7 through the transistor lane at typ"
	@echo "make test    pytest, then signoff run on each configuration in signoff/"
	@for f in $(FRAGMENTS); do echo "$$f: $$(sed -n 's/^\.PHONY://p' $$f | xargs)"; done

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@command -v $(PYTHON_BASE) >/dev/null || { echo "venv: $(PYTHON_BASE) is not installed" >&2; exit 1; }
	$(PYTHON_BASE) -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
	test -x $(VENV)/bin/python3 || $(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
lane test pytest signoff $(CONFIG_RUNS) $(shell cat /dev/null $(FRAGMENTS) | sed -n 's/^\.PHONY://p' | tr -d '\\'): venv

# pytest beside the smaller configurations (each output printed whole when it ends), then the
# lane's, which fills the cores alone. A failed test, or a SIGNOFF FAIL or ERROR, fails make.
test:
	$(MAKE) -j 2 --output-sync=target pytest $(filter-out signoff-huixt,$(CONFIG_RUNS))
	$(MAKE) signoff-huixt

# The coupling test reads the drawn slicer's extracted netlist.
pytest: layout extracted
	@echo "== pytest"
	python3 -m pytest -q -n 4 --dist loadgroup tests

signoff: $(CONFIG_RUNS)

$(CONFIG_RUNS): signoff-%: layout extracted
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

-include $(FRAGMENTS)
