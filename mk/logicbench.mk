# ==============================================================================
# logicbench.mk -- logic bench on the model and its stated parameter sets
# ==============================================================================
LOGICBENCH_DIR := build/logic

.PHONY: logic-bench logic-bench-test logic-bench-cases

# Reset test and training cases; needs no ngspice. The bench exits 0 when
# every case gave a verdict, so the target also fails on a counted failure.
logic-bench: venv model
	@mkdir -p $(LOGICBENCH_DIR)
	$(PY) benches/logic.py --folder $(LOGICBENCH_DIR) > $(LOGICBENCH_DIR)/report.txt; \
	  status=$$?; cat $(LOGICBENCH_DIR)/report.txt; \
	  test $$status -eq 0 && grep -qx 'failures = 0' $(LOGICBENCH_DIR)/report.txt

logic-bench-test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests/test_logic_bench.py

# Parameter sets of the bench, characterised from the schematic one corner at
# a time (about 600 CPU s each). Each set carries the digest of the netlists
# and decks it came from, which tests/test_model_case.py holds to the tree.
logic-bench-cases: venv
	$(PY) scripts/model_case.py --corner tt
	$(PY) scripts/model_case.py --corner ss
	$(PY) scripts/model_case.py --corner ff
