# Forwarded-clock shift constant (design review DR7): the slicers' pass window with clk_rx in front.
#   make clkshift          the clkshift bench at typ through signoff (window and shift constant)
#   make clkshift-corners  the same at typ, slow and fast, one corner after the other
#   make clkshift-plot     the typ sweep as doc/clkshift_typ.png (runs the bench directly)
#   make test-clkshift     the judge's and the window search's tests
.PHONY: clkshift clkshift-corners clkshift-plot test-clkshift

clkshift: layout extracted
	signoff sim signoff/huixt.toml clkshift --corner typ

clkshift-corners: layout extracted
	@set -e; for c in typ slow fast; do echo "== clkshift $$c"; \
		signoff sim signoff/huixt.toml clkshift --corner $$c; done

clkshift-plot:
	SIGNOFF_CORNER=typ python3 benches/clkshift.py --plot doc/clkshift_typ.png

test-clkshift:
	python3 -m pytest -q tests/test_clkshift.py
