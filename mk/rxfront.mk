# Receiver front end: rx_term, rx_vref, rx_slicer (benches/rxfront.py, about 5 min a corner,
# two ngspice at a time). Run folders: build/runs/<corner>/rxfront_* (or $SIGNOFF_DIR).
#   make rxfront             the bench at typ through signoff (signoff sim ... rxfront --corner typ)
#   make rxfront-slow        the bench at one corner without signoff (typ, slow, fast)
#   make vref                the design-review block run of rx_vref (DR6): the same bench at typ
#   make rxfront-plots       PNG plots of the last typ runs into build/rxfront-plots/
#   make test-rxfront        the bench's measurement tests
.PHONY: rxfront rxfront-typ rxfront-slow rxfront-fast rxfront-corners rxfront-plots vref test-rxfront

rxfront: layout extracted
	signoff sim signoff/huixt.toml rxfront --corner typ

rxfront-typ rxfront-slow rxfront-fast: rxfront-%:
	SIGNOFF_CORNER=$* python3 benches/rxfront.py

rxfront-corners: rxfront-typ rxfront-slow rxfront-fast

rxfront-plots:
	SIGNOFF_CORNER=typ python3 benches/rxfront.py --plots build/rxfront-plots

vref: rxfront

test-rxfront:
	python3 -m pytest -q tests/test_rxfront_measure.py
