# The logic's self-checking bench on the model (Icarus through cocotb), and training at typ.
.PHONY: logic training-plot test-logic

logic:
	python3 benches/logic.py

training-plot:
	python3 huixt/train.py tests/cases/params_typ.json --workdir build/runs/train_typ \
		--plot doc/training_typ.png

test-logic:
	python3 -m pytest -q tests/test_logic_check.py
