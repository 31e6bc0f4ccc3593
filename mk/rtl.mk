# Logic ends huixt_tx and huixt_rx: lint, synthesis without latches, and the directed loop bench.
.PHONY: rtl-check rtl-lint rtl-synth rtl-bench

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_TOPS := huixt_tx huixt_rx

rtl-check: rtl-lint rtl-synth rtl-bench

rtl-lint:
	@set -e; for top in $(RTL_TOPS); do \
	  echo "== verilator lint $$top"; \
	  verilator --lint-only -Wall --top-module $$top $(RTL_SOURCES); \
	done

rtl-synth:
	@set -e; mkdir -p build/rtl; for top in $(RTL_TOPS); do \
	  echo "== yosys synth $$top"; \
	  yosys -q -l build/rtl/$$top.synth.log -p "read_slang $(RTL_SOURCES) --top $$top; \
	    synth -top $$top; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"; \
	done

rtl-bench:
	$(PYTHON) -m pytest -q tests/test_rtl.py
