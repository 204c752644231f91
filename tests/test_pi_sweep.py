# ==============================================================================
# test_pi_sweep.py -- known answers for the interpolator sweep figures
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pi_sweep  # noqa: E402
import review  # noqa: E402
from rajolo import bench  # noqa: E402
from rajolo.clocks import ClockError  # noqa: E402

VDD = 0.7
CYCLE = bench.CYCLE
STEP = CYCLE / 128
EDGE = 12e-12
STOP = pi_sweep.LD_FIRST_RISE + len(pi_sweep.SWEEP) * pi_sweep.LD_PERIOD + 2 * CYCLE


def unwrapped_codes():
    codes = np.array(pi_sweep.SWEEP)
    moves = (np.diff(codes) + 64) % 128 - 64
    return np.concatenate([[codes[0]], codes[0] + np.cumsum(moves)])


def code_at(times):
    """Unwrapped code in force at each time: each code acts 100 ps after ld falls."""
    acts = pi_sweep.LD_FIRST_RISE + np.arange(len(pi_sweep.SWEEP)) * pi_sweep.LD_PERIOD \
        + pi_sweep.LD_PERIOD / 2 + 100e-12
    index = np.searchsorted(acts, times, side="right") - 1
    return np.where(index < 0, 0, unwrapped_codes()[np.clip(index, 0, None)])


def clock(t, rises, duty):
    points = []
    for rise in rises:
        fall = rise + duty * CYCLE
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels, left=0.0, right=0.0)


def placed(nominal):
    """Edges that carry the code in force 60 ps before each edge."""
    edges = nominal.copy()
    for _ in range(4):
        edges = nominal + STEP * code_at(edges - 60e-12)
    return edges


def waves(spacing, stop=STOP):
    """sp and sn over the whole sweep, each edge placed by the code in force."""
    count = int(stop / CYCLE) + 2
    nominal = 20e-12 + CYCLE * np.arange(count)
    even = placed(nominal)
    odd = placed(nominal + spacing)
    t = np.arange(0.0, stop, 0.5e-12)
    return {"time": t, "v(sp)": clock(t, even, 0.44), "v(sn)": clock(t, odd, 0.56)}


@pytest.fixture(scope="module")
def short_spacing():
    return pi_sweep.figures(waves(74.65e-12), VDD)


def test_known_spacing_over_the_sweep(short_spacing):
    # a pair with a code step between its edges is one step off, either way
    low, high = short_spacing["pi_spacing_min_ps"], short_spacing["pi_spacing_max_ps"]
    assert low == pytest.approx(74.65 - STEP * 1e12, abs=0.02)
    assert high == pytest.approx(74.65 + STEP * 1e12, abs=0.02)


def test_periods_show_one_step_either_way(short_spacing):
    for clock_name in ("pi", "pi_sn"):
        assert short_spacing[f"{clock_name}_period_min_ps"] == pytest.approx((CYCLE - STEP) * 1e12, abs=0.02)
        assert short_spacing[f"{clock_name}_period_max_ps"] == pytest.approx((CYCLE + STEP) * 1e12, abs=0.02)


def test_swapped_clocks_give_the_other_half():
    found = waves(74.65e-12)
    found["v(sp)"], found["v(sn)"] = found["v(sn)"], found["v(sp)"]
    figures = pi_sweep.figures(found, VDD)
    assert figures["pi_spacing_min_ps"] == pytest.approx(CYCLE * 1e12 - 74.65 - STEP * 1e12, abs=0.02)
    assert figures["pi_spacing_max_ps"] == pytest.approx(CYCLE * 1e12 - 74.65 + STEP * 1e12, abs=0.02)


def test_run_cut_short_fails():
    with pytest.raises(ClockError):
        pi_sweep.figures(waves(83.3e-12, stop=STOP / 2), VDD)


def test_missing_odd_clock_fails():
    found = waves(83.3e-12)
    found["v(sn)"] = np.zeros_like(found["time"])
    with pytest.raises(ClockError):
        pi_sweep.figures(found, VDD)


# ------------------------------------------------------------------------------
# R4 judgement
# ------------------------------------------------------------------------------
GOOD = {"pi_period_min_ps": 164.3, "pi_period_max_ps": 168.6, "pi_sn_period_min_ps": 164.6,
        "pi_sn_period_max_ps": 168.4, "pi_spacing_min_ps": 82.9, "pi_spacing_max_ps": 84.7,
        "pi_codes_swept": 258}


def test_r4_passes_inside_every_limit():
    assert review.judge_r4(GOOD)[0]


@pytest.mark.parametrize("key, value", [
    ("pi_spacing_min_ps", 80.7), ("pi_spacing_max_ps", 85.9),
    ("pi_period_min_ps", 164.0), ("pi_period_max_ps", 169.4),
    ("pi_sn_period_min_ps", 164.0), ("pi_sn_period_max_ps", 169.4),
])
def test_r4_fails_on_any_figure_outside(key, value):
    assert not review.judge_r4(dict(GOOD, **{key: value}))[0]


def test_r4_without_a_figure_cannot_be_judged():
    figures = dict(GOOD)
    del figures["pi_spacing_max_ps"]
    with pytest.raises(review.ReviewError):
        review.judge_r4(figures)
