# Forwarded-clock receiver (clk_rx) and deserialiser (rx_des): block runs and their tests.
#   make clkrx            clkrx bench at typ through signoff (duty, skew, swing, edges, delay, settle, energy)
#   make handoff          handoff bench at typ through signoff (set-up / hold margins, errors)
#   make rxclk-corners    both benches at typ, slow and fast, one corner at a time (about 15 min)
#   make rxclk-plots      doc/clkrx_typ.png from a typ clkrx run
#   make test-rxclk       pytest on the two benches' measurements
.PHONY: clkrx handoff rxclk-corners rxclk-plots test-rxclk

clkrx: layout extracted
	signoff sim signoff/huixt.toml clkrx --corner typ

handoff: layout extracted
	signoff sim signoff/huixt.toml handoff --corner typ

rxclk-corners: layout extracted
	@set -e; for c in typ slow fast; do \
		echo "== clkrx $$c"; signoff sim signoff/huixt.toml clkrx --corner $$c; \
		echo "== handoff $$c"; signoff sim signoff/huixt.toml handoff --corner $$c; done

rxclk-plots:
	SIGNOFF_CORNER=typ python3 benches/clkrx.py --plot doc/clkrx_typ.png

test-rxclk:
	python3 -m pytest -q tests/test_rxclk_meas.py tests/test_rxclk_handoff.py
