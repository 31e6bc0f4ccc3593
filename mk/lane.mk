# The lane: whole transistor deck at the typical corner, and the measurement library's tests.
.PHONY: lane test-measure

lane: layout extracted
	signoff sim signoff/huixt.toml lane --corner typ

test-measure:
	python3 -m pytest -q tests/test_prbs.py tests/test_bits.py tests/test_energy.py \
		tests/test_elements.py tests/test_eye.py
