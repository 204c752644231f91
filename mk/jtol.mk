# ==============================================================================
# jtol.mk -- jitter tolerance curve of the model, outside CI
# ==============================================================================
# JTOL_PARAMS is the parameter file of a model bench run at the corner
JTOL_CORNER ?= tt
JTOL_PARAMS ?= build/work/model/$(JTOL_CORNER)/char/params.txt

.PHONY: jtol-curve

jtol-curve: venv model
	$(PY) scripts/jtol_curve.py $(JTOL_PARAMS) --folder build/work/jtol_curve/$(JTOL_CORNER) \
	  --plot doc/jitter_tolerance_$(JTOL_CORNER).png --csv build/work/jtol_curve/jtol_$(JTOL_CORNER).csv
