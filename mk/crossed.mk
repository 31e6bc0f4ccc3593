# Block benches at the crossed corners (ss cold, ff hot at 1.14 V, passives against transistors),
# once before the corners are closed; not part of CI. Runs and summary in build/crossed/.
.PHONY: crossed test-crossed

crossed:
	rm -f build/crossed/summary.txt
	python3 benches/crossed.py

test-crossed:
	python3 -m pytest -q tests/test_crossed.py
