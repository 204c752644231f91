# ==============================================================================
# clock.mk -- clock path unit benches and measurement tests
# ==============================================================================
CLOCK_PY ?= build/venv/bin/python

.PHONY: clock-gate clock-test

# ------------------------------------------------------------------------------
# clk_buf with its slicers: en low stops sp and sn, dp and dn run on
# ------------------------------------------------------------------------------
clock-gate: clock-gate-tt clock-gate-ss clock-gate-ff

clock-gate-%:
	$(CLOCK_PY) benches/clock/clock_bench.py $* buffer

# ------------------------------------------------------------------------------
# Spacing and sweep measurements
# ------------------------------------------------------------------------------
clock-test:
	$(CLOCK_PY) -m pytest -q -p no:cacheprovider tests/test_clocks.py tests/test_pi_sweep.py
