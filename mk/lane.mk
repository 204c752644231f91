# ==============================================================================
# lane.mk -- lane bench by hand at one corner
# ==============================================================================
.PHONY: lane-tt lane-ss lane-ff lane-wire2x

# The whole bench: characterisation, training on the model, transistor lane
lane-tt lane-ss lane-ff: lane-%: venv model
	$(PY) benches/lane.py --corner $* --plot build/work/lane/$*/eye.png

# Wire-load study at the slow corner
lane-wire2x: venv model
	$(PY) benches/lane.py --corner ss --wscale-dfe 2 --plot build/work/lane/ss_w2/eye.png
