# ==============================================================================
# model.mk -- Verilator build of the lane model with rx_logic
# ==============================================================================
MODEL_DIR    := build/model
MODEL_BIN    := $(MODEL_DIR)/Vmodel_top
MODEL_SRC    := model/model_pkg.sv $(filter-out model/model_pkg.sv,$(sort $(wildcard model/*.sv)))
MODEL_RTL    ?= rtl/rx_pkg.sv $(filter-out rtl/rx_pkg.sv,$(sort $(wildcard rtl/*.sv)))
MODEL_CASE   := tests/cases/model/params_synthetic.txt

# -O3 and -O2 are Verilator's and the compiler's own optimisation levels; the
# build must run on any host, so no CPU-specific flags are passed.
VERILATOR_MODEL_FLAGS := --binary --timing --assert -O3 -j 2 --top-module model_top \
                         -Wno-fatal -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-UNUSEDSIGNAL \
                         -CFLAGS -O2 -Mdir $(MODEL_DIR) -o Vmodel_top

.PHONY: model model-case model-clean

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC) $(MODEL_RTL) mk/model.mk
	@mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_MODEL_FLAGS) $(MODEL_SRC) $(MODEL_RTL)

# Stated parameter set of the model's own tests
model-case: venv
	$(PY) scripts/model_case.py --out $(MODEL_CASE)

model-clean:
	rm -rf $(MODEL_DIR)
