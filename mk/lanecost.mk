# ==============================================================================
# lanecost.mk -- lane cost against the first landed lane
# ==============================================================================
LANECOST_COMMIT ?= aa44e90
LANECOST_DIR    ?= build/work/lanecost/cost
LANECOST_REUSE  ?=

.PHONY: lanecost lanecost-reference

# ------------------------------------------------------------------------------
# Plain copy of the reference commit
# ------------------------------------------------------------------------------
lanecost-reference:
	rm -rf $(LANECOST_DIR)/reference_commit
	mkdir -p $(LANECOST_DIR)/reference_commit
	git archive $(LANECOST_COMMIT) | tar -x -C $(LANECOST_DIR)/reference_commit

# ------------------------------------------------------------------------------
# Both lanes side by side on their own blocks, CPU per bit and ratio
# ------------------------------------------------------------------------------
# Four ngspice runs at once: the reference's two segments and the two here.
# LANECOST_REUSE=build/work/lane/tt takes that run's characterisation, so
# only the transistor lane runs beside the reference.
lanecost: venv model lanecost-reference
	$(PY) benches/lane_cost.py --reference $(LANECOST_DIR)/reference_commit \
	  --corner $(CORNER) --folder $(LANECOST_DIR) $(if $(LANECOST_REUSE),--reuse $(LANECOST_REUSE))
