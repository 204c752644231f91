# ==============================================================================
# corners.mk -- block benches at the crossed corners
# ==============================================================================
CORNERS_PY   ?= build/venv/bin/python
CORNERS_DIR  ?= build/work/corners
CORNERS_JOBS ?= 2

.PHONY: corners-crossed corners-locked corners-r4-prefix corners-table corners-test

# ------------------------------------------------------------------------------
# Short benches at the four crossings, and at ss and ff for comparison
# ------------------------------------------------------------------------------
corners-crossed: venv
	$(CORNERS_PY) scripts/crossed_corners.py --jobs $(CORNERS_JOBS) --folder $(CORNERS_DIR)/crossed

corners-locked: venv
	$(CORNERS_PY) scripts/crossed_corners.py --corners ss ff --jobs $(CORNERS_JOBS) --folder $(CORNERS_DIR)/locked

# First 53 words of the R4 plan at the crossing where the held code moved
corners-r4-prefix: venv
	$(CORNERS_PY) scripts/crossed_corners.py --corners ss_rc_low --benches r4_prefix --jobs 1 \
	  --folder $(CORNERS_DIR)/r4

corners-table: venv
	$(CORNERS_PY) scripts/crossed_corners.py --table $(CORNERS_DIR)/crossed $(CORNERS_DIR)/r4 $(CORNERS_DIR)/locked

# ------------------------------------------------------------------------------
# Reader and verdict tests
# ------------------------------------------------------------------------------
corners-test: venv
	$(CORNERS_PY) -m pytest -q -p no:cacheprovider tests/test_crossed_corners.py
