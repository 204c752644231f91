# ==============================================================================
# offset.mk -- slicer offset bench by hand at one corner
# ==============================================================================
OFFSET_PY ?= build/venv/bin/python

.PHONY: offset-tt offset-ss offset-ff offset-wire2x offset-test

# ------------------------------------------------------------------------------
# The bench at one corner, into build/work/offset/<corner>
# ------------------------------------------------------------------------------
offset-tt offset-ss offset-ff: offset-%: venv
	$(OFFSET_PY) benches/offset.py --corner $* --folder build/work/offset/$*

# Wire-load study: doubled wires in the summers and slicers at the slow corner
offset-wire2x: venv
	$(OFFSET_PY) benches/offset.py --corner ss --wscale-dfe 2 --folder build/work/offset/ss_w2

# ------------------------------------------------------------------------------
# Measurement tests
# ------------------------------------------------------------------------------
offset-test: venv
	$(OFFSET_PY) -m pytest -q -p no:cacheprovider tests/test_offset.py
