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


def _deck(numerics):
    plan = lane.plans(CODES, 0.3e-9, 1)[0]
    return lane.lane_deck("* header\n", "* cells\n", "tt", CODES, 0.7, plan, lane.NUMERICS[numerics])


def test_table_deck_sets_no_breakpoints():
    deck = _deck("2p0")
    sources = [line for line in deck.splitlines() if line[:1].lower() == "v"]
    assert not [s for s in sources if "pwl(" in s or "pulse(" in s]
    assert ".options klu" in deck.splitlines()
    assert ".tran 2.000e-12 " in deck
    assert "\nsave v(xlane.s0p)" in deck


def test_landed_deck_keeps_the_first_lane_sources():
    deck = _deck("landed")
    assert "vci ci_s 0 pulse(" in deck and "vtxp txsp 0 pwl(" in deck and "vrst rst 0 pwl(" in deck
    assert ".options klu" not in deck
    assert ".tran 1.000e-12 " in deck


def test_one_segment_holds_the_drift_windows_and_the_triangle():
    plan = lane.plans(CODES, 0.3e-9)[0]
    assert lane.SEGMENTS == 1
    assert plan.compared >= lane.DRIFT_BITS + 8
    assert plan.compared >= (2 * lane.DITHER + 2) * 16


def _runner(outcomes, calls):
    def run(deck, folder, name):
        calls.append(deck)
        outcome = outcomes.pop(0)
        (folder / f"{name}.log").write_text(f"Circuit: lane\n{outcome or ''}\n")
        if outcome:
            raise lane.spice.SpiceError(f"{folder}/{name}.log: ngspice exited with 1")
        return {}
    return run


def test_segment_steps_down_the_ladder_on_a_step_too_small(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(lane.spice, "run", _runner(
        ["doAnalyses: TRAN:  Timestep too small; time = 4.8e-09", None], calls))
    plan = lane.plans(CODES, 0.3e-9)[0]
    rung, retries = lane.run_segment("* h\n", "* c\n", "tt", CODES, 0.7, plan, lane.LADDER, tmp_path)
    assert (rung, retries) == ("1p75", 1)
    assert ".tran 2.000e-12 " in calls[0] and ".tran 1.750e-12 " in calls[1]
    assert (tmp_path / "lane_2p0.log").exists()


@pytest.mark.parametrize("outcomes", [["Error: no such vector"],
                                      ["doAnalyses: TRAN:  Timestep too small"] * 5])
def test_segment_fails_on_other_errors_and_on_the_last_rung(tmp_path, monkeypatch, outcomes):
    monkeypatch.setattr(lane.spice, "run", _runner(list(outcomes), []))
    plan = lane.plans(CODES, 0.3e-9)[0]
    with pytest.raises(lane.spice.SpiceError):
        lane.run_segment("* h\n", "* c\n", "tt", CODES, 0.7, plan, lane.LADDER, tmp_path)


def test_ladder_steps_down_and_starts_lower_at_ff():
    steps = [lane.NUMERICS[rung]["step"] for rung in lane.LADDER]
    assert steps == sorted(steps, reverse=True) and len(set(steps)) == len(steps)
    assert lane.LADDER.index(lane.FIRST_RUNG["ff"]) > lane.LADDER.index(lane.FIRST_RUNG["tt"])
    assert lane.LADDER[-1] == "landed" and lane.NUMERICS["landed"]["step"] == 1e-12


# ------------------------------------------------------------------------------
# Same-bits comparison of two lane runs
# ------------------------------------------------------------------------------
import lane_cost  # noqa: E402


def _lane_waves(delay, flip=None):
    t = np.arange(0.0, 12e-9, 0.5e-12)
    half = lane.bench.CYCLE / 2
    w = {"time": t}
    for name, phase in (("ckdp", 0.0), ("ckdn", half), ("ckxp", half / 2), ("ckxn", 1.5 * half)):
        w[f"v(xlane.{name})"] = 0.35 + 0.35 * np.sin(2 * np.pi * (t - phase - delay) / lane.bench.CYCLE)
    w["v(clk_word)"] = 0.35 + 0.35 * np.sin(2 * np.pi * (t - delay) / (8 * lane.UI))
    w["v(clk_logic)"] = 0.35 + 0.35 * np.sin(2 * np.pi * (t - delay) / lane.bench.WORD)
    # summer outputs flat at +-300 mV around each of their own sampling instants
    bits = np.resize([1, 0, 0, 1, 1, 1, 0], 200)
    slot = np.floor((t + lane.UI / 2) / lane.UI).astype(int) % bits.size
    level = np.where(bits[slot] == 1, 0.3, -0.3)
    for summer in ("s0", "s1"):
        w[f"v(xlane.{summer}p)"] = 0.5 + level / 2
        w[f"v(xlane.{summer}n)"] = 0.5 - level / 2
    for word in lane.WORD_NAMES:
        for i in range(8):
            w[f"v({word}{i})"] = np.full(t.size, 0.7 if i % 2 else 0.0)
    if flip:
        w[f"v({flip})"] = 0.7 - w[f"v({flip})"]
    return w


def test_same_bits_finds_the_clock_shift_and_equal_eyes():
    out = lane_cost.same_bits(_lane_waves(0.0), _lane_waves(0.3e-12), 0.7, 0.0, 0.0)
    assert out["clock_shift_ps"] == pytest.approx(0.3, abs=0.02)
    assert out["eye_reference_mv"] == pytest.approx(600, abs=1)
    assert out["eye_run_mv"] == pytest.approx(600, abs=1)
    assert out["data_bits_differing"] == 0 and out["data_bits_read"] > 0


@pytest.mark.parametrize("word", ["data3", "err0"])
def test_same_bits_counts_a_stuck_word_bit(word):
    out = lane_cost.same_bits(_lane_waves(0.0), _lane_waves(0.0, flip=word), 0.7, 0.0, 0.0)
    name = word[:-1]
    assert out[f"{name}_bits_differing"] == out[f"{name}_bits_read"] // 8


def test_same_bits_fails_on_a_missing_vector():
    broken = _lane_waves(0.0)
    del broken["v(xlane.ckxn)"]
    with pytest.raises(lane.LaneError):
        lane_cost.same_bits(_lane_waves(0.0), broken, 0.7, 0.0, 0.0)
