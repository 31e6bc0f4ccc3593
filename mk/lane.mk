# The lane: whole transistor deck at the typical corner, and the measurement library's tests.
.PHONY: lane lane-xtalk-off lane-op test-measure

lane: layout extracted
	signoff sim signoff/huixt.toml lane --corner typ

# The lane at typ twice side by side, on the trained codes of one blocks bench run: at the
# trained crosstalk code and at magnitude 0. Each signoff sim empties its own folder, so the
# logs go beside them.
LANE_XTALK := build/lane_xtalk
LANE_XTALK_BLOCKS := $(LANE_XTALK)/blocks/spec/blocks/typ/blocks
LANE_XTALK_OPTIONS := --blocks-from $(LANE_XTALK_BLOCKS) --crosstalk --no-plot

lane-xtalk-off: layout extracted
	@mkdir -p $(LANE_XTALK)
	signoff sim signoff/huixt.toml blocks --corner typ --out $(LANE_XTALK)/blocks
	@set -e; \
	signoff sim signoff/huixt.toml lane --corner typ -j 1 --out $(LANE_XTALK)/trained \
		-D 'lane_options=$(LANE_XTALK_OPTIONS)' > $(LANE_XTALK)/trained.log 2>&1 & trained=$$!; \
	signoff sim signoff/huixt.toml lane --corner typ -j 1 --out $(LANE_XTALK)/zero \
		-D 'lane_options=$(LANE_XTALK_OPTIONS) --xt-mag 0' > $(LANE_XTALK)/zero.log 2>&1 & zero=$$!; \
	echo "lane at the trained code and at 0: $(LANE_XTALK)/trained.log, $(LANE_XTALK)/zero.log"; \
	failed=0; wait $$trained || failed=1; wait $$zero || failed=1; \
	if [ $$failed = 1 ]; then tail -n 5 $(LANE_XTALK)/trained.log $(LANE_XTALK)/zero.log; exit 1; fi
	python3 benches/lane_xtalk.py $(LANE_XTALK)/trained/spec/lane/typ/command.log \
		$(LANE_XTALK)/zero/spec/lane/typ/command.log --out $(LANE_XTALK)/result.md

test-measure:
	python3 -m pytest -q tests/test_prbs.py tests/test_bits.py tests/test_energy.py \
		tests/test_elements.py tests/test_eye.py tests/test_crosstalk.py tests/test_lane_xtalk.py

# The lane deck's operating point at every crosstalk code, both signs (vref 49, trims 17 / 17).
LANE_OP_CORNER ?= fast
lane-op: layout extracted
	@set -e; for sgn in 0 1; do for mag in $$(seq 0 15); do \
		SIGNOFF_CORNER=$(LANE_OP_CORNER) python3 benches/lane.py --op-only \
			--codes lane/codes_fast_op.json --xt-sgn $$sgn --xt-mag $$mag; \
	done; done
