# The statistical model's figures at one corner from a parameter file, with its eye plot.
.PHONY: model model-corners test-model

CORNER ?= typ
MODEL_PARAMS ?= tests/cases/params_$(CORNER).json
MODEL_CODE ?= 1 10

model:
	python3 -m huixt.model $(MODEL_PARAMS) --code $(MODEL_CODE) --best --plot doc/eye_model_$(CORNER).png

model-corners:
	$(MAKE) model CORNER=typ
	$(MAKE) model CORNER=slow
	$(MAKE) model CORNER=fast

test-model:
	python3 -m pytest -q tests/test_model.py tests/test_fit.py
