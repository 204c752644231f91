# ==============================================================================
# offset.mk -- slicer offset bench by hand at one corner
# ==============================================================================
OFFSET_PY      ?= build/venv/bin/python
OFFSET_CORNER  ?= tt
OFFSET_CHAINS  ?= 3
OFFSET_WORKERS ?= 3

.PHONY: offset-tt offset-ss offset-ff offset-wire2x offset-short offset-test

# ------------------------------------------------------------------------------
# The bench at one corner, into build/work/offset/<corner>
# ------------------------------------------------------------------------------
offset-tt offset-ss offset-ff: offset-%: venv
	$(OFFSET_PY) benches/offset.py --corner $* --workers $(OFFSET_WORKERS) --folder build/work/offset/$*

# Wire-load study: doubled wires in the summers and slicers at the slow corner
offset-wire2x: venv
	$(OFFSET_PY) benches/offset.py --corner ss --wscale-dfe 2 --workers $(OFFSET_WORKERS) \
		--folder build/work/offset/ss_w2

# A few chains on one worker, for changes to the bench or the blocks
offset-short: venv
	$(OFFSET_PY) benches/offset.py --corner $(OFFSET_CORNER) --chains $(OFFSET_CHAINS) --workers 1 \
		--folder build/work/offset/$(OFFSET_CORNER)_short

# ------------------------------------------------------------------------------
# Measurement tests
# ------------------------------------------------------------------------------
offset-test: venv
	$(OFFSET_PY) -m pytest -q -p no:cacheprovider tests/test_offset.py
