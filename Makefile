# ==============================================================================
# Makefile -- build, lane run, own tests and sign-off
# ==============================================================================
PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CORNER        ?= tt

.PHONY: all venv lane test background unit review review-r4 review-r4-full review-r5 review-r8 review-kick signoff \
        channel standin clean

all: lane

# Area fragments: logic, model, clock path, summer, lane cost
-include $(sort $(wildcard mk/*.mk))

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: PRBS7 lane at one corner, eye plot
# ------------------------------------------------------------------------------
lane: venv model
	$(PY) benches/lane.py --corner $(CORNER) --folder build/lane/$(CORNER) --plot build/lane/eye_$(CORNER).png

# ------------------------------------------------------------------------------
# Tests: own tests, design-review benches, then sign-off
# ------------------------------------------------------------------------------
# The model binary is built first: the lane, model and logic benches and
# the unit tests run it. The unit tests, the review benches and sign-off then
# run side by side, and each target's output is printed whole when it ends.
# The unit tests and review benches run at a lower priority, because the
# lanes inside sign-off are the longest chain of the run. Sign-off's verdict
# is printed again at the end, since another target may end after it.
BACKGROUND_NICE ?= nice -n 10

test: venv
	$(MAKE) model logic-lint
	$(MAKE) -j8 --output-sync=target background signoff
	@$(PY) -c "import json; print('test: signoff verdict', json.load(open('build/signoff/rajolo/report.json'))['verdict'])"

background: venv
	$(BACKGROUND_NICE) $(MAKE) unit review

unit: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

review: review-r4 review-r5 review-r8 review-kick summer clock-gate

review-r4: review-r4-tt review-r4-ss review-r4-ff
review-r5: review-r5-ss review-r5-ff
review-r8: review-r8-tt review-r8-ss review-r8-ff review-r8w2-ss
review-kick: review-kick-tt review-kick-ss review-kick-ff

review-r4-%: venv
	$(PY) benches/review.py r4 $*

# Whole R4 sweep outside CI, to be run after every change to phase_interp or
# clk_buf and recorded with its digest in doc/design_review.rst. The corners
# run one after another, two decks at a time, and a failing corner does not
# stop the others.
review-r4-full: venv
	@status=0; for corner in tt ss ff; do \
	  $(PY) benches/review.py r4full $$corner || status=1; \
	done; exit $$status
review-r5-%: venv
	$(PY) benches/review.py r5 $*
review-r8-%: venv
	$(PY) benches/review.py r8 $*
review-r8w2-%: venv
	$(PY) benches/review.py r8w2 $*
review-kick-%: venv
	$(PY) benches/kickback.py $*

signoff: venv model
	signoff run signoff/rajolo.toml

# ------------------------------------------------------------------------------
# Generated sources and longer runs (results recorded in doc/)
# ------------------------------------------------------------------------------
channel: venv
	$(PY) scripts/channel_gen.py --plot doc/channel_loss.png

standin: venv
	$(PY) scripts/standin_deser.py

# Model bench at one corner: characterisation, training and the loop runs
model-bench-%: venv model
	$(PY) benches/model.py --corner $* --folder build/work/model/$*

# Block benches of the clock path and the deserialiser, by hand (CORNER as %)
clock-%: venv
	$(PY) benches/clock/clock_bench.py $*
deser-%: venv
	$(PY) benches/deser/deser_tb.py check $*

clean:
	rm -rf build/lane build/work build/signoff
