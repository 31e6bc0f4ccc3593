# TX logic (tx_ser8to2, tx_xtd, tx_final): block bench at each corner, and its measurement tests.
.PHONY: tx-logic tx-logic-slow tx-logic-fast tx-logic-corners test-tx-logic

tx-logic: layout extracted
	signoff sim signoff/huixt.toml tx_logic --corner typ

tx-logic-slow: layout extracted
	signoff sim signoff/huixt.toml tx_logic --corner slow

tx-logic-fast: layout extracted
	signoff sim signoff/huixt.toml tx_logic --corner fast

tx-logic-corners: tx-logic tx-logic-slow tx-logic-fast

test-tx-logic:
	python3 -m pytest -q tests/test_tx_logic_measure.py
