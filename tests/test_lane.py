# ==============================================================================
# test_lane.py -- lane bench plan, segment merge and cost
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402

CODES = {"pi_data": 70, "boost1": 3, "boost2": 3, "tap": 1, "dlev": 60, "trim": {}}


def test_cost_per_bit():
    assert lane.cost_per_bit(600.0, 300) == pytest.approx(2.0)
    with pytest.raises(lane.LaneError):
        lane.cost_per_bit(600.0, 0)
    with pytest.raises(lane.LaneError):
        lane.cost_per_bit(0.0, 300)


@pytest.mark.parametrize("segments", [1, 2, 4])
def test_segments_compare_enough_bits_and_cover_the_triangle(segments):
    plans = [lane.Plan(CODES, 0.3e-9, s, segments) for s in range(segments)]
    assert sum(p.min_compared for p in plans) >= lane.MIN_COMPARED
    assert all(p.compared >= lane.DRIFT_BITS for p in plans)
    offsets = set()
    for p in plans:
        offsets |= {(c - p.centre + 64) % 128 - 64 for c in p.dither}
    assert min(offsets) == -lane.DITHER and max(offsets) == lane.DITHER
    assert sum(p.steps for p in plans) >= 2 * lane.DITHER - segments + 1


def test_dither_moves_one_step_a_word_after_settling():
    plan = lane.Plan(CODES, 0.3e-9, 0, 2)
    steps = np.diff(np.array(plan.dither))
    assert set(np.abs(steps).tolist()) <= {0, 1}
    assert np.abs(steps).sum() >= 13


@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_worst_eye_and_largest_drift_in_both_orders(order):
    a = {"sch_eye_mv": 120.0, "sch_summer_drift_mv": -1.5, "sch_prbs_bits": 130, "sch_energy_pj": 0.2}
    b = {"sch_eye_mv": 80.0, "sch_summer_drift_mv": 0.5, "sch_prbs_bits": 140, "sch_energy_pj": 0.4}
    out = lane.combine([a, b][::order])
    assert out["sch_eye_mv"] == 80.0
    assert out["sch_summer_drift_mv"] == -1.5
    assert out["sch_prbs_bits"] == 270
    assert out["sch_energy_pj"] == pytest.approx(0.3)
