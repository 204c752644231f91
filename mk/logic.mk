# ==============================================================================
# logic.mk -- lint, synthesis, reset test and loop budget of rx_logic
# ==============================================================================
LOGIC_RTL    := rtl/rx_pkg.sv $(sort $(filter-out rtl/rx_pkg.sv,$(wildcard rtl/*.sv)))
LOGIC_BUILD  := build/logic
LOGIC_PY     ?= build/venv/bin/python

.PHONY: logic logic-lint logic-synth logic-reset logic-budget logic-test

logic: logic-lint logic-synth logic-reset logic-budget logic-test

# ------------------------------------------------------------------------------
# Lint, with and without the assertions
# ------------------------------------------------------------------------------
logic-lint:
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_RTL)
	verilator --lint-only -Wall -DSYNTHESIS --top-module rx_logic $(LOGIC_RTL)

# ------------------------------------------------------------------------------
# Generic synthesis; prints the cell count
# ------------------------------------------------------------------------------
logic-synth:
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log \
	  -p "read_slang -D SYNTHESIS $(LOGIC_RTL); synth -top rx_logic; tee -q -o $(LOGIC_BUILD)/stat.txt stat"
	grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/stat.txt

# ------------------------------------------------------------------------------
# Reset test (Icarus, and Verilator with the assertions), loop budget and the
# logic's own tests
# ------------------------------------------------------------------------------
logic-reset:
	$(LOGIC_PY) benches/logic_reset.py --folder $(LOGIC_BUILD)/reset

logic-budget:
	$(LOGIC_PY) scripts/loop_budget.py

logic-test:
	$(LOGIC_PY) -m pytest -q -p no:cacheprovider tests/test_loop_budget.py \
	  tests/test_logic_reset.py tests/test_logic_functions.py
