# Huixt lane: benches, block runs and tests.  Targets run from the repository root.
#   make lane     the whole transistor lane at the typical corner (the lane bench)
#   make test     the project's tests: pytest, then `signoff run` whole on each configuration
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff help
all: help

help:
	@echo "make lane      - PRBS7 through the transistor lane at typ (signoff sim ... lane --corner typ)"
	@echo "make test      - pytest, then signoff run on each configuration in signoff/"
	@echo "make tables    - gm/ID, on-resistance and delay tables (tables/)"
	@echo "make channel   - regenerate the channel ladder; make channel-check runs its checks"
	@echo "make xtalk     - the crosstalk bench at typ"
	@echo "make clkrx vref handoff - the design-review block runs at typ"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL or ERROR exits non-zero and stops make
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

-include $(sort $(wildcard mk/*.mk))
