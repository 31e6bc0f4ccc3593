# Sizing tables of the sg13_lv devices (gm/ID, Ron*W, inverter delay and capacitances) at
# typ, slow and fast, swept in ngspice by tables/sweep.py (about 20 s, two ngspice at once).
# Run folders: build/runs/tables/<corner> (or $TABLES_RUN_DIR).
.PHONY: tables test-tables

TABLES_OUT := tables/gmid_nmos.txt tables/gmid_pmos.txt tables/ron.txt tables/delay.txt

tables:
	python3 tables/sweep.py

# the files themselves, remade only when the generator, the runner or the corners change
$(TABLES_OUT) &: tables/sweep.py huixt/spice.py signoff/huixt.limits.toml
	python3 tables/sweep.py

test-tables:
	python3 -m pytest -q tests/test_tables.py
