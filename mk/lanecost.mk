# ==============================================================================
# lanecost.mk -- lane cost against the first landed lane
# ==============================================================================
LANECOST_COMMIT ?= aa44e90
LANECOST_DIR    ?= build/work/lanecost/cost
LANECOST_BLOCKS ?= .

.PHONY: lanecost lanecost-reference

# ------------------------------------------------------------------------------
# Plain copy of the reference commit
# ------------------------------------------------------------------------------
lanecost-reference:
	rm -rf $(LANECOST_DIR)/reference_commit
	mkdir -p $(LANECOST_DIR)/reference_commit
	git archive $(LANECOST_COMMIT) | tar -x -C $(LANECOST_DIR)/reference_commit

# ------------------------------------------------------------------------------
# Both lanes side by side (three ngspice runs at once), CPU per bit and ratio
# ------------------------------------------------------------------------------
# LANECOST_BLOCKS=$(LANECOST_DIR)/reference_commit runs both on the landed blocks.
lanecost: venv lanecost-reference
	$(PY) benches/lane_cost.py --reference $(LANECOST_DIR)/reference_commit \
	  --blocks $(LANECOST_BLOCKS) --corner $(CORNER) --folder $(LANECOST_DIR)
