# Transmitter output path: tx_pdrv, tx_driver, io_pad (block bench txdrv) and the crosstalk bench.
#   make txdrv          the txdrv bench at typ (signoff sim)
#   make txdrv-corners  the txdrv bench at typ, slow and fast, one after the other
#   make xtalk          the crosstalk bench at typ (signoff sim)
#   make xtalk-corners  the crosstalk bench at typ, slow and fast, one after the other
#   make test-txdrv     the measurement tests of both benches
.PHONY: txdrv txdrv-corners xtalk xtalk-corners test-txdrv

txdrv: layout extracted
	signoff sim signoff/huixt.toml txdrv --corner typ

txdrv-corners: layout extracted
	@set -e; for c in typ slow fast; do signoff sim signoff/huixt.toml txdrv --corner $$c; done

xtalk: layout extracted
	signoff sim signoff/huixt.toml xtalk --corner typ

xtalk-corners: layout extracted
	@set -e; for c in typ slow fast; do signoff sim signoff/huixt.toml xtalk --corner $$c; done

test-txdrv:
	python3 -m pytest -q tests/test_txdrv_measure.py tests/test_xtalk_detect.py
