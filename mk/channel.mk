# The interposer channel: ladders generated from channel/channel.toml, and their checks
# (S21 at 800 MHz, FEXT of each aggressor, pulse against the FFT of S21, scikit-rf RLGC).
.PHONY: channel channel-check channel-corners test-channel

CHANNEL_RUN ?= build/channel

channel:
	python3 channel/gen_ladder.py

channel-check: channel
	python3 channel/check.py --run-dir $(CHANNEL_RUN)

# The same checks at the slow and fast corners' temperatures (figures only, no PNG).
channel-corners: channel
	python3 channel/check.py --run-dir $(CHANNEL_RUN) --temp 125 --no-png
	python3 channel/check.py --run-dir $(CHANNEL_RUN) --temp -40 --no-png

test-channel:
	python3 -m pytest -q tests/test_channel_measure.py tests/test_channel_rlgc.py
