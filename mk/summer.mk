# ==============================================================================
# summer.mk -- summer linearity, tap headroom and boost benches
# ==============================================================================
SUMMER_PY ?= build/venv/bin/python

.PHONY: summer summer-tt summer-ss summer-ff summer-test

# ------------------------------------------------------------------------------
# Summer bench at each corner, boosts from the register reset values
# ------------------------------------------------------------------------------
summer: summer-tt summer-ss summer-ff

summer-tt summer-ss summer-ff: summer-%: venv
	$(SUMMER_PY) benches/summer.py $*

# ------------------------------------------------------------------------------
# Measurement tests
# ------------------------------------------------------------------------------
summer-test: venv
	$(SUMMER_PY) -m pytest -q -p no:cacheprovider tests/test_summer.py tests/test_pulse.py
