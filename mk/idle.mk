# ==============================================================================
# idle.mk -- idle bench by hand at one corner
# ==============================================================================
IDLE_PY ?= build/venv/bin/python

.PHONY: idle-tt idle-ss idle-ff idle-test

# ------------------------------------------------------------------------------
# The bench at one corner, into build/work/idle/<corner>
# ------------------------------------------------------------------------------
idle-tt idle-ss idle-ff: idle-%: venv
	$(IDLE_PY) benches/idle.py --corner $* --folder build/work/idle/$*

# ------------------------------------------------------------------------------
# Measurement tests
# ------------------------------------------------------------------------------
idle-test: venv
	$(IDLE_PY) -m pytest -q -p no:cacheprovider tests/test_idle.py
