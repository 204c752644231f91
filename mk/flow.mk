# ==============================================================================
# flow.mk -- stock OpenROAD flow of rx_logic and its routed plot
# ==============================================================================
FLOW_DIR   ?= build/work/flow
FLOW_PLOT  ?= doc/flow_routed.png
PYTHON_EXE ?= python3

.PHONY: flow flow-plot

# ------------------------------------------------------------------------------
# Flow through the bench, figures printed at the end
# ------------------------------------------------------------------------------
flow: venv
	$(PY) benches/flow.py --folder $(FLOW_DIR)

# ------------------------------------------------------------------------------
# Routed layout picture from the last flow run (not run in CI)
# ------------------------------------------------------------------------------
flow-plot:
	$(PYTHON_EXE) scripts/flow_plot.py $(FLOW_DIR) $(FLOW_PLOT) --pixels 640
