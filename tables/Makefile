# ==================================================================================================
# Makefile   Device tables and their checks
# ==================================================================================================

HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

.PHONY: tables budget test

tables:
	python3 $(HERE)sweep.py --out $(HERE)

budget:
	python3 $(HERE)budget.py --tables $(HERE)

test:
	python3 $(HERE)../tests/run_tests.py
