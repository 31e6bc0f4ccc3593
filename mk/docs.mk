# The link budget and the datasheet, each written from a finished sign-off run (signoff's output
# folder, build/signoff after make test), and their tests.
.PHONY: link-budget datasheet test-docs

RUN ?= build/signoff
RUN_NAME ?= the sign-off run in $(RUN)

link-budget:
	python3 -m huixt.linkbudget $(RUN) --name "$(RUN_NAME)"

datasheet:
	python3 -m huixt.datasheet $(RUN) --name "$(RUN_NAME)"

test-docs:
	python3 -m pytest -q tests/test_linkbudget.py tests/test_datasheet.py
