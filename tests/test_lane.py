# ==============================================================================
# test_lane.py -- lane bench plan, measurements, training and cost
# ==============================================================================
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402

CODES = {"pi_data": 70, "separation": 30, "boost1": 0, "boost2": 5, "tap": 9,
         "trim": {"d0": 2, "d1": -1, "e0": 60, "e1": 57, "x0": 0, "x1": -4}}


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
def test_combine_takes_the_worst_of_each_figure_in_both_orders(order):
    a = {"sch_eye_mv": 120.0, "sch_summer_drift_mv": -1.5, "sch_prbs_bits": 130, "sch_energy_pj": 0.2,
         "sch_eye_input_mv": 60.0, "model_eye_mv": 110.0, "sch_phase_offset_even_steps": -2.5,
         "sch_clock_spacing_data_min_ps": 82.0, "sch_clock_spacing_data_max_ps": 83.9}
    b = {"sch_eye_mv": 80.0, "sch_summer_drift_mv": 0.5, "sch_prbs_bits": 140, "sch_energy_pj": 0.4,
         "sch_eye_input_mv": 70.0, "model_eye_mv": 90.0, "sch_phase_offset_even_steps": 1.0,
         "sch_clock_spacing_data_min_ps": 82.5, "sch_clock_spacing_data_max_ps": 84.2}
    out = lane.combine([a, b][::order])
    assert out["sch_eye_mv"] == 80.0
    assert out["sch_eye_input_mv"] == 60.0 and out["model_eye_mv"] == 90.0
    assert out["sch_summer_drift_mv"] == -1.5
    assert out["sch_phase_offset_even_steps"] == -2.5
    assert out["sch_clock_spacing_data_min_ps"] == 82.0 and out["sch_clock_spacing_data_max_ps"] == 84.2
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
    plan = lane.plans(CODES, 0.3e-9, 1)[0]
    assert plan.compared >= lane.DRIFT_BITS + 8
    assert plan.compared >= (2 * lane.DITHER + 2) * 16


def test_segments_sit_on_the_trained_separation_and_shifted_patterns():
    first, second = lane.plans(CODES, 0.3e-9, 2)
    assert first.centre == second.centre == 100
    assert list(first.pattern) == list(lane.bench.pattern(first.total_bits))
    shifted = lane.bench.pattern(second.total_bits + lane.PATTERN_SHIFT)[lane.PATTERN_SHIFT:]
    assert list(second.pattern) == list(shifted)


def test_trim_words_carry_the_trained_codes():
    assert lane.trim_word(CODES, "e0") == 60
    assert lane.trim_word(CODES, "x1") == 128 + 4
    deck = _deck("2p0")
    assert "vte05 te05 0 0.7" in deck and "vte12 te12 0 0.0" in deck
    assert "vtap0 tap0 0 0.7" in deck and "vtap3 tap3 0 0.7" in deck and "vtap1 tap1 0 0.0" in deck


def _runner(outcomes, calls):
    def run(deck, folder, name, spent=None):
        calls.append(deck)
        spent.append(100.0 + len(calls))
        outcome = outcomes.pop(0)
        (folder / f"{name}.log").write_text(f"Circuit: lane\n{outcome or ''}\n")
        if outcome:
            raise lane.spice.SpiceError(f"{folder}/{name}.log: ngspice exited with 1")
    return run


def test_segment_steps_down_the_ladder_on_a_step_too_small(tmp_path, monkeypatch):
    calls, spent = [], []
    monkeypatch.setattr(lane.spice, "run_log", _runner(
        ["doAnalyses: TRAN:  Timestep too small; time = 4.8e-09", None], calls))
    plan = lane.plans(CODES, 0.3e-9)[0]
    rung, retries = lane.run_segment("* h\n", "* c\n", "tt", CODES, 0.7, plan, lane.LADDER, tmp_path, spent)
    assert (rung, retries) == ("1p75", 1)
    assert ".tran 2.000e-12 " in calls[0] and ".tran 1.750e-12 " in calls[1]
    assert (tmp_path / "lane_2p0.log").exists()
    # the stopped run's CPU counts too
    assert spent == [101.0, 102.0]


@pytest.mark.parametrize("outcomes", [["Error: no such vector"],
                                      ["doAnalyses: TRAN:  Timestep too small"] * 5])
def test_segment_fails_on_other_errors_and_on_the_last_rung(tmp_path, monkeypatch, outcomes):
    spent = []
    monkeypatch.setattr(lane.spice, "run_log", _runner(list(outcomes), []))
    plan = lane.plans(CODES, 0.3e-9)[0]
    with pytest.raises(lane.spice.SpiceError):
        lane.run_segment("* h\n", "* c\n", "tt", CODES, 0.7, plan, lane.LADDER, tmp_path, spent)
    assert len(spent) == len(outcomes)


RC_DECK = """* rc
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.tran 1p {stop}
.control
run
{end}
.endc
.end
"""


def test_ngspice_run_counts_its_own_cpu_and_fails_on_an_error(tmp_path):
    spent = []
    lane.spice.run_log(RC_DECK.format(stop="400n", end="rusage time"), tmp_path / "a", "rc", spent)
    assert len(spent) == 1 and spent[0] > 0
    # ngspice reports its simulated time about every 0.25 CPU s, which the progress lines read;
    # 400 ns of this deck take about 0.7 CPU s here (120 ns took 0.2 s and sometimes printed none)
    assert 0 < lane.simulated_time(tmp_path / "a" / "rc.log") <= 400e-9
    # an error in the log fails the run, and its CPU is still counted
    with pytest.raises(lane.spice.SpiceError):
        lane.spice.run_log(RC_DECK.format(stop="40n", end="meas tran x find v(nowhere) at=1n\nrusage time"),
                           tmp_path / "b", "rc", spent)
    assert len(spent) == 2 and spent[1] > 0


def test_ladder_steps_down_and_starts_lower_at_ff():
    steps = [lane.NUMERICS[rung]["step"] for rung in lane.LADDER]
    assert steps == sorted(steps, reverse=True) and len(set(steps)) == len(steps)
    assert lane.LADDER.index(lane.FIRST_RUNG["ff"]) > lane.LADDER.index(lane.FIRST_RUNG["tt"])
    assert lane.LADDER[-1] == "landed" and lane.NUMERICS["landed"]["step"] == 1e-12


# ------------------------------------------------------------------------------
# Eye centre, eye at the CTLE output, clock spacing
# ------------------------------------------------------------------------------
UI = lane.UI


def _summers(even_centre, odd_centre, count=300):
    """Raised-cosine summer outputs, the even one peaking even_centre after
    each even instant and the odd one odd_centre after each odd instant."""
    bits = lane.bench.pattern(count)
    t = np.arange(0, (count + 2) * UI, 0.25e-12)
    waves = {}
    for name, centre in (("s0", even_centre), ("s1", odd_centre)):
        v = np.zeros_like(t)
        for n, b in enumerate(bits):
            x = (t - n * UI - centre) / UI
            v += (2 * b - 1) * 0.15 * np.where(np.abs(x) < 1, 0.5 * (1 + np.cos(np.pi * x)), 0.0)
        waves[name] = v
    instants = np.arange(20, count - 20) * UI
    even = np.arange(20, count - 20) % 2 == 0
    return t, waves, instants, even, bits[20:count - 20]


@pytest.mark.parametrize("even_ps, odd_ps", [(5.2, -2.6), (-2.6, 5.2)])
def test_phase_offsets_apart_and_the_worse_in_both_orders(even_ps, odd_ps):
    t, w, instants, even, sent = _summers(even_ps * 1e-12, odd_ps * 1e-12)
    fig, scans = lane.phase_offsets(t, w["s0"], w["s1"], instants, even, sent)
    step = lane.STEP * 1e12
    assert fig["sch_phase_offset_even_steps"] == pytest.approx(even_ps / step, abs=0.1)
    assert fig["sch_phase_offset_odd_steps"] == pytest.approx(odd_ps / step, abs=0.1)
    assert fig["sch_phase_offset_steps"] == pytest.approx(5.2 / step, abs=0.1)
    assert set(scans) == {"even", "odd"}


def test_summer_at_takes_each_instants_own_summer():
    t = np.linspace(0, 1e-9, 1001)
    s0, s1 = 1e8 * t, -1e8 * t
    instants = np.array([0.2e-9, 0.3e-9, 0.4e-9])
    even = np.array([True, False, True])
    assert list(lane.summer_at(t, s0, s1, instants, even)) == pytest.approx([0.02, -0.03, 0.04])
    assert list(lane.summer_at(t, s0, s1, instants, ~even)) == pytest.approx([-0.02, 0.03, -0.04])
    with pytest.raises(lane.measure.MeasureError):
        lane.summer_at(t, s0, s1, instants + 1e-9, even)


def _kickback_case(levels, count=120, vdd=0.7):
    """Summer and CTLE outputs whose opening changes linearly through each
    slicer clock crossing: the summer falls by 10 mV a picosecond, the CTLE
    output rises by 5 mV a picosecond. levels gives the even and odd
    summers' single-sided level at the crossing. The clock pins ckdp and
    ckdn rise through vdd/2 at the even and odd crossings."""
    bits = lane.bench.pattern(count)
    crossings = 50e-12 + np.arange(count) * UI
    t = np.arange(0, crossings[-1] + UI, 0.1e-12)
    slot = np.clip(np.round((t - crossings[0]) / UI).astype(int), 0, count - 1)
    sign = 2.0 * bits[slot] - 1
    since = t - crossings[slot]
    w = {"time": t}
    for name, first in (("ckdp", crossings[0]), ("ckdn", crossings[1])):
        w[f"v(xlane.{name})"] = vdd / 2 - vdd / 2 * np.cos(np.pi * ((t - first) / lane.bench.CYCLE * 2 + 0.5))
    s0 = sign * (levels[0] - 1e10 * since)
    s1 = sign * (levels[1] - 1e10 * since)
    c2 = sign * (0.05 + 5e9 * since)
    even = np.arange(count) % 2 == 0
    inner = slice(4, count - 4)
    return t, w, s0, s1, c2, crossings[inner], even[inner], bits[inner]


def test_sampling_instants_follow_the_clock_pins_plus_the_aperture():
    t, w, s0, s1, c2, crossings, even, sent = _kickback_case((0.125, 0.110))
    instants, is_even = lane.sampling_instants(t, w, 0.7, 3e-12)
    inside = (instants > crossings[0]) & (instants < crossings[-1] + 10e-12)
    assert instants[inside] == pytest.approx(crossings + 3e-12, abs=1e-15)
    assert list(is_even[inside]) == list(even)
    late, _ = lane.sampling_instants(t, w, 0.7, -3e-12)
    assert late[inside] == pytest.approx(crossings - 3e-12, abs=1e-15)


@pytest.mark.parametrize("levels", [(0.125, 0.110), (0.110, 0.125)])
def test_every_eye_is_read_at_the_instant_and_the_pin_eye_at_the_crossing(levels):
    t, w, s0, s1, c2, crossings, even, sent = _kickback_case(levels)
    fig = lane.summer_eyes(t, s0, s1, c2, crossings + 3e-12, even, sent, 3e-12)
    # 3 ps after the crossing the summer has lost 60 mV and the CTLE output gained 30 mV
    assert fig["sch_eye_even_mv"] == pytest.approx(2e3 * levels[0] - 60, abs=0.5)
    assert fig["sch_eye_odd_mv"] == pytest.approx(2e3 * levels[1] - 60, abs=0.5)
    assert fig["sch_eye_mv"] == pytest.approx(160.0, abs=0.5)
    assert fig["sch_eye_input_mv"] == pytest.approx(130.0, abs=0.5)
    assert fig["sch_eye_input_even_mv"] == pytest.approx(130.0, abs=0.5)
    assert fig["sch_eye_pin_even_mv"] == pytest.approx(2e3 * levels[0], abs=0.5)
    assert fig["sch_eye_pin_mv"] == pytest.approx(220.0, abs=0.5)
    assert 1e3 * min(levels) - 30.5 < fig["sch_ones_median_mv"] < 1e3 * max(levels) - 29.5


def test_eye_moves_with_the_aperture_and_the_summer_sign():
    t, w, s0, s1, c2, crossings, even, sent = _kickback_case((0.125, 0.110))
    # an aperture of the wrong sign reads 3 ps ahead of the crossing
    instants, is_even = lane.sampling_instants(t, w, 0.7, -3e-12)
    inside = (instants > crossings[0] - 10e-12) & (instants < crossings[-1])
    wrong = lane.summer_eyes(t, s0, s1, c2, instants[inside], is_even[inside], sent, -3e-12)
    assert wrong["sch_eye_mv"] == pytest.approx(220.0 + 60, abs=0.5)
    # no aperture: the pin and the instant coincide
    none = lane.summer_eyes(t, s0, s1, c2, crossings, even, sent, 0.0)
    assert none["sch_eye_mv"] == pytest.approx(none["sch_eye_pin_mv"])
    # summer outputs of the wrong sign close the eye
    flipped = lane.summer_eyes(t, -s0, -s1, c2, crossings + 3e-12, even, sent, 3e-12)
    assert flipped["sch_eye_mv"] < 0


def test_eye_figures_take_the_worse_of_even_and_odd():
    values = np.array([0.20, -0.20, 0.10, -0.15, 0.30, -0.25])
    sent = np.array([1, 0, 1, 0, 1, 0])
    even = np.array([True, True, False, False, True, True])
    fig = lane.eye_figures("sch_eye_input", values, sent, even)
    assert fig["sch_eye_input_even_mv"] == pytest.approx(400.0)
    assert fig["sch_eye_input_odd_mv"] == pytest.approx(250.0)
    assert fig["sch_eye_input_mv"] == pytest.approx(250.0)
    swapped = lane.eye_figures("sch_eye_input", values, sent, ~even)
    assert swapped["sch_eye_input_mv"] == pytest.approx(250.0)


def _clocks(data_spacing, edge_spacing, cycles=40):
    t = np.arange(0, cycles * lane.bench.CYCLE, 0.5e-12)
    w = {"time": t}
    for name, delay in (("ckdp", 0.0), ("ckdn", data_spacing), ("ckxp", 40e-12), ("ckxn", 40e-12 + edge_spacing)):
        phase = 2 * np.pi * (t - delay) / lane.bench.CYCLE
        w[f"v(xlane.{name})"] = 0.35 - 0.35 * np.cos(phase)
    return w


def test_clock_spacing_known_answer_and_swapped_edges():
    w = _clocks(80.0e-12, 85.5e-12)
    fig = lane.clock_spacing(w["time"], w, 0.7, 0.5e-9, 5.0e-9)
    assert fig["sch_clock_spacing_data_min_ps"] == pytest.approx(80.0, abs=0.01)
    assert fig["sch_clock_spacing_data_max_ps"] == pytest.approx(80.0, abs=0.01)
    assert fig["sch_clock_spacing_edge_min_ps"] == pytest.approx(85.5, abs=0.01)
    # odd clock ahead of the even one: the spacing is the rest of the cycle
    w = _clocks(-80.0e-12, 85.5e-12)
    fig = lane.clock_spacing(w["time"], w, 0.7, 0.5e-9, 5.0e-9)
    assert fig["sch_clock_spacing_data_max_ps"] == pytest.approx(1e12 * lane.bench.CYCLE - 80.0, abs=0.01)


def test_clock_spacing_counts_missed_and_stopped_edges():
    w = _clocks(83.3e-12, 83.3e-12)
    assert lane.clock_spacing(w["time"], w, 0.7, 0.5e-9, 5.0e-9)["sch_clock_irregular_edge"] == 0
    # the even edge clock held low over one cycle, so one rising edge is lost
    skipped = dict(w)
    held = (w["time"] > 2.04e-9) & (w["time"] < 2.04e-9 + lane.bench.CYCLE)
    skipped["v(xlane.ckxp)"] = np.where(held, 0.0, w["v(xlane.ckxp)"])
    fig = lane.clock_spacing(w["time"], skipped, 0.7, 0.5e-9, 5.0e-9)
    assert fig["sch_clock_irregular_edge"] == 1 and fig["sch_clock_irregular_data"] == 0
    assert fig["sch_clock_spacing_edge_max_ps"] == pytest.approx(83.3, abs=0.01)
    stopped = dict(w)
    stopped["v(xlane.ckdn)"] = np.where(w["time"] > 2e-9, 0.0, w["v(xlane.ckdn)"])
    assert lane.clock_spacing(w["time"], stopped, 0.7, 0.5e-9, 5.0e-9)["sch_clock_irregular_data"] > 10


def test_clock_spacing_fails_on_a_missing_vector_or_too_few_edges():
    w = _clocks(83.3e-12, 83.3e-12)
    with pytest.raises(lane.LaneError):
        lane.clock_spacing(w["time"], w, 0.7, 6.6e-9, 9.0e-9)
    del w["v(xlane.ckdn)"]
    with pytest.raises(lane.LaneError):
        lane.clock_spacing(w["time"], w, 0.7, 0.5e-9, 5.0e-9)


# ------------------------------------------------------------------------------
# Error words against the threshold fitted in the lane
# ------------------------------------------------------------------------------
def _error_case(thresholds=(0.12, 0.135), count=800, seed=3):
    """Summer outputs holding a seeded level over each bit, and the error
    bits that slicers with the given thresholds would give."""
    rng = np.random.default_rng(seed)
    levels = rng.uniform(-0.25, 0.25, (2, count))
    t = np.arange(0, (count + 1) * UI, 1e-12)
    slot = np.minimum((t / UI).astype(int), count - 1)
    s0, s1 = levels[0][slot], levels[1][slot]
    instants = (np.arange(count) + 0.5) * UI
    even = np.arange(count) % 2 == 0
    value = np.where(even, levels[0], levels[1])
    words = np.where(even, value > thresholds[0], value > thresholds[1]).astype(np.int8)
    return t, s0, s1, instants, even, words


def test_error_check_fits_each_slicer_and_passes_its_own_words():
    t, s0, s1, instants, even, words = _error_case()
    fig, problems = lane.error_check(t, s0, s1, instants, even, words)
    assert not problems
    assert fig["sch_err_mismatches"] == 0 and fig["sch_err_fit_misfits"] == 0
    assert fig["sch_err_checked"] > 0.8 * words.size / 2
    assert fig["sch_err_threshold_e0_mv"] == pytest.approx(120, abs=6)
    assert fig["sch_err_threshold_e1_mv"] == pytest.approx(135, abs=6)
    doubled, _ = lane.error_check(t, 2 * s0, 2 * s1, instants, even, words)
    assert doubled["sch_err_threshold_e0_mv"] == pytest.approx(240, abs=12)


def test_error_check_counts_a_bit_against_the_summer():
    t, s0, s1, instants, even, words = _error_case()
    value = np.where(even, s0[(instants / 1e-12).astype(int)], s1[(instants / 1e-12).astype(int)])
    # bits 2, 6, 10 ... are the even slicer's judged half
    far = np.nonzero((np.arange(words.size) % 4 == 2) & (value < -0.1))[0][0]
    words = words.copy()
    words[far] = 1
    fig, problems = lane.error_check(t, s0, s1, instants, even, words)
    assert fig["sch_err_mismatches"] == 1 and not problems


@pytest.mark.parametrize("fault", ["swap", "late", "early"])
def test_error_check_catches_swapped_and_mistimed_error_bits(fault):
    t, s0, s1, instants, even, words = _error_case()
    if fault == "swap":
        words = np.where(even, np.roll(words, -1), np.roll(words, 1))
    else:
        words = np.roll(words, 1 if fault == "late" else -1)
    fig, problems = lane.error_check(t, s0, s1, instants, even, words)
    assert len(problems) == 2 or fig["sch_err_mismatches"] > 0
    assert problems


def test_error_check_fails_on_unequal_lengths_and_one_decision():
    t, s0, s1, instants, even, words = _error_case()
    with pytest.raises(lane.LaneError):
        lane.error_check(t, s0, s1, instants, even, words[:-1])
    fig, problems = lane.error_check(t, s0, s1, instants, even, np.zeros_like(words))
    assert len(problems) == 2 and fig["sch_err_ones_e0"] == 0
    assert fig["sch_err_highest_e0_mv"] == pytest.approx(250, abs=2)


# ------------------------------------------------------------------------------
# Training, model eye and the characterisation they read
# ------------------------------------------------------------------------------
TRAINED = {"model_train_status": 1.0, "model_train_words": 52335.0, "model_train_pi_d": 21.0,
           "model_train_pi_x": 62.0, "model_train_separation": 30.25, "model_train_tap": 6.0,
           "model_train_trim_d0": 1.0, "model_train_trim_d1": -2.0, "model_train_trim_e0": 54.0,
           "model_train_trim_e1": 55.0, "model_train_trim_x0": 0.0, "model_train_trim_x1": 3.0,
           "model_train_h1_residual_mv": 2.67, "model_words": 54599.0}


def test_train_takes_every_code_from_the_logic(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(lane.model_bench, "run_model",
                        lambda params, folder, name, mode, extra: calls.append(extra) or dict(TRAINED))
    fig = {}
    codes = lane.train(tmp_path / "params.txt", tmp_path, (0, 5), fig)
    assert codes == {"pi_data": 21, "separation": 30, "tap": 6, "boost1": 0, "boost2": 5,
                     "trim": {"d0": 1, "d1": -2, "e0": 54, "e1": 55, "x0": 0, "x1": 3}}
    assert fig["model_train_tap"] == 6 and isinstance(fig["model_train_tap"], int)
    assert fig["model_train_separation"] == 30.25
    assert "model_words" not in fig
    assert "+offset_sigma_mv=0" in calls[0]


@pytest.mark.parametrize("broken", [{"model_train_status": 7.0}, {"model_train_tap": None}])
def test_train_fails_on_a_failed_training_or_a_missing_code(monkeypatch, tmp_path, broken):
    got = dict(TRAINED)
    for key, value in broken.items():
        if value is None:
            del got[key]
        else:
            got[key] = value
    monkeypatch.setattr(lane.model_bench, "run_model", lambda *a: dict(got))
    fig = {}
    with pytest.raises(lane.LaneError):
        lane.train(tmp_path / "params.txt", tmp_path, (0, 5), fig)
    # the training figures stay for printing
    assert fig["model_train_words"] == 52335
    assert fig["model_train_status"] == int(got["model_train_status"])


def test_model_eye_asks_for_the_segments_bits(monkeypatch, tmp_path):
    calls = []

    def run(params, folder, name, mode, extra):
        calls.append(extra)
        bits = int(next(x for x in extra if x.startswith("+bits=")).split("=")[1])
        return {"model_eye_mv": 250.0, "model_eye_even_mv": 251.0, "model_eye_odd_mv": 250.0,
                "model_eye_bits": float(bits)}
    monkeypatch.setattr(lane.model_bench, "run_model", run)
    lane.model_eye(tmp_path / "p", tmp_path, CODES, 1, 286)
    assert "+prbs_skip=40" in calls[0] and "+bits=286" in calls[0] and "+settle_bits=32" in calls[0]
    assert "+trim_e1=57" in calls[0] and "+pi_d=70" in calls[0] and "+noise=0" in calls[0]
    monkeypatch.setattr(lane.model_bench, "run_model", lambda *a: {"model_eye_mv": 1.0, "model_eye_even_mv": 1.0,
                                                                  "model_eye_odd_mv": 1.0, "model_eye_bits": 100.0})
    with pytest.raises(lane.LaneError):
        lane.model_eye(tmp_path / "p", tmp_path, CODES, 0, 286)


def _table(step_ps, start_ps=30.0):
    """Interpolator table of the given step sizes (ps), modulo 2 UI (s)."""
    instants = start_ps * 1e-12 + np.concatenate([[0.0], np.cumsum(step_ps) * 1e-12])
    return np.mod(instants, 2 * lane.UI)


def test_code_offsets_follow_the_table_across_the_wrap():
    steps = np.full(127, 2 * lane.UI / 128 * 1e12)
    steps[0], steps[1] = 2.0, 2 * steps[1] - 2.0
    records = {"inst_data_even": _table(steps)}
    got = lane.code_offsets(records, "inst_data_even", 0, np.array([-2, -1, 0, 1, 2]))
    assert list(got / lane.STEP) == pytest.approx([-2, -1, 0, 2.0e-12 / lane.STEP, 2], abs=1e-6)
    assert lane.code_offsets(records, "inst_data_even", 1, np.array([0]))[0] == pytest.approx(-2.0e-12)
    with pytest.raises(lane.LaneError):
        lane.code_offsets({"inst_data_even": _table(steps)[:100]}, "inst_data_even", 0, np.array([0]))


def _model_eye_of(records, centres):
    """A fake model whose even and odd eyes are tents of 20 steps' half
    width, peaking at the given instants (s) from code 0's."""
    def run(params, folder, name, mode, extra):
        code = int(next(x for x in extra if x.startswith("+pi_d=")).split("=")[1])
        got = {}
        for name, centre in centres.items():
            at = lane.code_offsets(records, f"inst_data_{name}", 0, np.array([code]))[0]
            got[f"model_eye_{name}_mv"] = 200.0 * (1 - abs(at - centre) / (20 * lane.STEP))
        return got
    return run


@pytest.mark.parametrize("even_steps, odd_steps", [(-2.5, 1.0), (1.0, -2.5)])
def test_model_phase_offsets_in_time_and_in_codes(monkeypatch, tmp_path, even_steps, odd_steps):
    # every code the scan reaches (96 to 127 and 0 to 32) takes 1.5 nominal
    # steps, so a centre of n steps lies n/1.5 codes away
    steps = np.full(127, 2 * lane.UI / 128 * 1e12)
    steps[:40] *= 1.5
    steps[88:] *= 1.5
    steps[40:88] *= (126.5 - 1.5 * 79) / 48     # the turn from 127 to 0 takes 1.5 too
    records = {"inst_data_even": _table(steps), "inst_data_odd": _table(steps, 113.3)}
    centres = {"even": even_steps * lane.STEP, "odd": odd_steps * lane.STEP}
    monkeypatch.setattr(lane.model_bench, "run_model", _model_eye_of(records, centres))
    codes = dict(CODES, pi_data=0)
    fig = lane.model_phase_offsets(tmp_path / "p", tmp_path, codes, records)
    assert fig["model_phase_offset_even_steps"] == pytest.approx(even_steps, abs=0.02)
    assert fig["model_phase_offset_odd_steps"] == pytest.approx(odd_steps, abs=0.02)
    assert fig["model_phase_offset_steps"] == pytest.approx(2.5, abs=0.02)
    assert fig["model_centre_even_codes"] == pytest.approx(even_steps / 1.5, abs=0.02)
    assert fig["model_centre_odd_codes"] == pytest.approx(odd_steps / 1.5, abs=0.02)


def test_model_phase_offsets_fail_on_a_missing_eye(monkeypatch, tmp_path):
    records = {"inst_data_even": _table(np.full(127, 1.302)), "inst_data_odd": _table(np.full(127, 1.302))}
    monkeypatch.setattr(lane.model_bench, "run_model", lambda *a: {"model_eye_even_mv": 100.0})
    with pytest.raises(lane.LaneError):
        lane.model_phase_offsets(tmp_path / "p", tmp_path, CODES, records)


def test_eye_error_known_answer_and_no_schematic_eye():
    assert lane.eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.eye_error_pct(200.0, 100.0) == pytest.approx(100.0)
    with pytest.raises(lane.LaneError):
        lane.eye_error_pct(100.0, -5.0)


def test_table_threshold_and_time_origins():
    records = {"trim_code": np.arange(-127, 128), "trim_data_v": np.arange(-127, 128) * 2.5e-3,
               "tx_start": [lane.TX_START], "clock_first_rise": [lane.CLOCK_FIRST_RISE]}
    assert lane.table_threshold(records, 54) == pytest.approx(0.135)
    assert lane.table_threshold(records, -3) == pytest.approx(-0.0075)
    with pytest.raises(lane.LaneError):
        lane.table_threshold(records, 140)
    lane.check_origins(records)
    records["clock_first_rise"] = [lane.CLOCK_FIRST_RISE + 1e-12]
    with pytest.raises(lane.LaneError):
        lane.check_origins(records)


def test_characterisation_figures_round_trip_and_fail_when_short(tmp_path):
    path = tmp_path / "figures.txt"
    lane.write_figures(path, {"char_aperture_data_ps": -0.4, "char_aperture_edge_ps": 1.2, "char_cpu_s": 400.0})
    assert lane.read_figures(path)["char_aperture_edge_ps"] == pytest.approx(1.2)
    lane.write_figures(path, {"char_aperture_data_ps": -0.4, "char_cpu_s": 400.0})
    with pytest.raises(lane.LaneError):
        lane.read_figures(path)


# ------------------------------------------------------------------------------
# Cost against the reference lane
# ------------------------------------------------------------------------------
import lane_cost  # noqa: E402


def test_cost_ratio_known_answer():
    figs = {"reference": {"sch_lane_cpu_s": 3300.0, "sch_prbs_bits": 572.0, "sch_prbs_errors": 0.0},
            "current": {"sch_lane_cpu_s": 1200.0, "sch_prbs_bits": 472.0}}
    out = lane_cost.cost_figures(figs)
    assert out["reference_cpu_s_per_bit"] == pytest.approx(3300 / 572)
    assert out["cost_ratio"] == pytest.approx((1200 / 472) / (3300 / 572))
    assert out["reference_sch_prbs_errors"] == 0.0
    swapped = lane_cost.cost_figures({"reference": figs["current"], "current": figs["reference"]})
    assert swapped["cost_ratio"] == pytest.approx(1 / out["cost_ratio"])


def test_cost_fails_on_a_missing_lane_or_figure(tmp_path):
    with pytest.raises(lane_cost.CostError):
        lane_cost.cost_figures({"current": {"sch_lane_cpu_s": 1.0, "sch_prbs_bits": 1.0}})
    with pytest.raises(lane_cost.CostError):
        lane_cost.cost_figures({"reference": {"sch_lane_cpu_s": 1.0, "sch_prbs_bits": 0.0},
                                "current": {"sch_lane_cpu_s": 1.0, "sch_prbs_bits": 1.0}})
    log = tmp_path / "lane.log"
    log.write_text("sch_prbs_bits = 472\n")
    with pytest.raises(lane_cost.CostError):
        lane_cost.lane_figures(log)


# ------------------------------------------------------------------------------
# Figures before failures
# ------------------------------------------------------------------------------
PASSING = {name: 1.0 for name in lane.REQUIRED}
PASSING.update({"sch_prbs_errors": 0, "sch_prbs_bits": 572, "sch_dither_steps": 25, "sch_summer_drift_mv": 0.4,
                "sch_err_mismatches": 0, "sch_edge_mismatches": 0, "sch_clock_irregular_data": 0,
                "sch_clock_irregular_edge": 0, "sch_code_launches_late": 0})


def test_own_checks_pass_a_whole_set_and_name_what_is_missing():
    assert lane.own_checks(dict(PASSING), 2) == []
    short = dict(PASSING)
    del short["sch_eye_input_mv"], short["sch_dfe_loop_ps"]
    failures = lane.own_checks(short, 2)
    assert len(failures) == 1 and "sch_eye_input_mv" in failures[0] and "sch_dfe_loop_ps" in failures[0]


def test_error_word_misses_are_left_to_their_row():
    fig = dict(PASSING)
    fig["sch_err_mismatches"] = 1
    assert lane.own_checks(fig, 2) == []


@pytest.mark.parametrize("name, value", [("sch_summer_drift_mv", -2.5),
                                         ("sch_edge_mismatches", 2), ("sch_clock_irregular_edge", 1),
                                         ("sch_code_launches_late", 1), ("sch_prbs_bits", 253),
                                         ("sch_dither_steps", 24)])
def test_own_checks_fail_each_check(name, value):
    fig = dict(PASSING)
    fig[name] = value
    assert len(lane.own_checks(fig, 2)) == 1


def _main(monkeypatch, tmp_path, steps):
    import argparse
    args = argparse.Namespace(segments=2)
    monkeypatch.setattr(lane, "setting", lambda: ("tt", "* h\n", "* c\n", tmp_path, 0.7, args))
    monkeypatch.setattr(lane, "run", steps)
    return lane.main()


def test_main_prints_every_figure_made_before_it_fails(monkeypatch, tmp_path, capsys):
    def steps(corner, header, cells, folder, vdd, args, fig, failures):
        fig.update({"model_train_tap": 7, "sch_dfe_loop_ps": 31.5})
        failures.append("segment 0: error slicer e0 decided 0 on every bit")
        raise lane.LaneError("clk_logic never rose after reset")
    assert _main(monkeypatch, tmp_path, steps) == 1
    out, err = capsys.readouterr()
    assert "model_train_tap = 7\n" in out and "sch_dfe_loop_ps = 31.5\n" in out
    assert "sch_bench_cpu_s = " in out and "sch_bench_wall_s = " in out
    assert "decided 0 on every bit" in err and "clk_logic never rose" in err and "no figure" in err


def test_main_passes_a_whole_clean_set(monkeypatch, tmp_path, capsys):
    def steps(corner, header, cells, folder, vdd, args, fig, failures):
        fig.update({k: v for k, v in PASSING.items() if k != "sch_bench_cpu_s"})
    assert _main(monkeypatch, tmp_path, steps) == 0
    out, err = capsys.readouterr()
    assert "sch_prbs_bits = 572\n" in out and err == ""


def test_attempt_keeps_the_reason_and_lets_other_errors_through():
    problems = []
    assert lane.attempt(problems, lane.measure.eye_height, [0.1, -0.1], [1, 0]) == pytest.approx(0.2)
    assert lane.attempt(problems, lane.measure.eye_height, [0.1], [1]) is None
    assert problems == ["eye needs both ones and zeros"]
    with pytest.raises(ZeroDivisionError):
        lane.attempt(problems, lambda: 1 / 0)


def test_launches_counted_and_late_ones_found():
    plan = lane.plans(CODES, 0.3e-9, 2)[0]
    t = np.arange(0, 4e-9, 1e-12)
    high = np.zeros_like(t, dtype=bool)
    for x in plan.launches[1:]:
        high |= (t > x - 100e-12) & (t < x + 100e-12)
    w = {"time": t, "v(clk_logic)": np.where(high, 0.7, 0.0)}
    got = lane.check_launches(t, w, 0.7, plan)
    inside = len([x for x in plan.launches[1:] if x < t[-1]])
    assert got == {"sch_code_launches": inside, "sch_code_launches_late": 0}
    w["v(clk_logic)"] = np.where(high, 0.0, 0.7)
    assert lane.check_launches(t, w, 0.7, plan)["sch_code_launches_late"] == inside


# ------------------------------------------------------------------------------
# Model eye beside the segments, on the bits the plan compares
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("segments", [1, 2, 3])
def test_plan_knows_its_eye_bits_before_the_logic_clock(segments):
    for k in range(segments):
        plan = lane.Plan(CODES, 0.3e-9, k, segments)
        assert plan.eye_bits == lane.eye_bits(k, segments) == plan.total_bits - lane.SETTLE_BITS
        assert lane.Plan(CODES, 0.7e-9, k, segments).eye_bits == plan.eye_bits
        assert plan.eye_bits >= plan.compared


def test_every_bit_sent_after_settling_is_in_the_eye():
    plan = lane.plans(CODES, 0.3e-9, 2)[1]
    rng = np.random.default_rng(5)
    lead, after = 7, 12
    decisions = np.concatenate([rng.integers(0, 2, lead), plan.pattern, rng.integers(0, 2, after)])
    inst = lane.TX_START + 60e-12 + (np.arange(decisions.size) - lead) * UI
    summer = np.where(decisions == 1, 0.1, -0.1)
    is_even = np.arange(decisions.size) % 2 == 0
    _, lag, k_inst, k_even, sent = lane.analog_bits(summer, inst, is_even, plan)
    assert lag == lead
    assert k_inst.size == plan.eye_bits
    assert list(sent) == list(plan.pattern[lane.SETTLE_BITS:])


def _eye(bits):
    return {"model_eye_mv": 150.0, "model_eye_even_mv": 150.0, "model_eye_odd_mv": 160.0,
            "model_eye_bits": float(bits)}


def test_model_eye_joins_its_segment_on_equal_bits():
    seg = {"sch_eye_bits": 310, "sch_eye_mv": 140.0}
    assert lane.model_beside(seg, _eye(310)) is None
    assert seg["model_eye_bits"] == 310 and seg["model_eye_odd_mv"] == 160.0


@pytest.mark.parametrize("schematic, model", [(310, 309), (309, 310)])
def test_model_eye_on_other_bits_fails(schematic, model):
    seg = {"sch_eye_bits": schematic}
    reason = lane.model_beside(seg, _eye(model))
    assert reason and str(model) in reason and str(schematic) in reason


def test_outcome_keeps_the_reason_of_a_failed_job():
    from concurrent.futures import ThreadPoolExecutor

    def broken():
        raise lane.model_bench.ModelError("model run eye0 exited with 1")
    problems = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        assert lane.outcome(pool.submit(lambda: {"a": 1.0}), problems) == {"a": 1.0}
        assert lane.outcome(pool.submit(broken), problems) is None
    assert problems == ["model run eye0 exited with 1"]


# ------------------------------------------------------------------------------
# Energy per bit
# ------------------------------------------------------------------------------
def _supplies(vdd=0.7, stop=10e-9):
    """Each block group draws its own constant current, which its source
    reports as negative; each bench clock delivers its own constant power."""
    t = np.linspace(0, stop, 1001)
    w = {"time": t}
    drawn = {g: (k + 1) * 100e-6 for k, g in enumerate(lane.GROUPS)}
    for g, amps in drawn.items():
        w[f"i(vdd_{g})"] = np.full_like(t, -amps)
    for k, c in enumerate(lane.CLOCKS):
        w[f"v({c})"] = np.full_like(t, vdd)
        w[f"i(v{c})"] = np.full_like(t, -(k + 1) * 10e-6)
    return w, drawn


def test_energy_known_answer_per_group_and_in_total():
    w, drawn = _supplies()
    fig = lane.energy(w, 0.7, (1e-9, 9e-9))
    for g, amps in drawn.items():
        assert fig[f"sch_energy_{g}_pj"] == pytest.approx(1e12 * 0.7 * amps * UI, rel=1e-9)
    clock = 1e12 * 0.7 * 100e-6 * UI
    assert fig["sch_energy_clock_in_pj"] == pytest.approx(clock, rel=1e-9)
    # 2.1 mA from the supplies and 0.1 mA from the clocks at 0.7 V
    assert fig["sch_energy_pj"] == pytest.approx(1e12 * 0.7 * 2.2e-3 * UI, rel=1e-9)


def test_energy_catches_a_flipped_sign_and_a_dropped_group():
    w, _ = _supplies()
    right = lane.energy(w, 0.7, (1e-9, 9e-9))["sch_energy_pj"]
    flipped = dict(w, **{"i(vdd_dfe)": -w["i(vdd_dfe)"]})
    assert lane.energy(flipped, 0.7, (1e-9, 9e-9))["sch_energy_pj"] < right - 1e-3
    for g in lane.GROUPS:
        dropped = {k: v for k, v in w.items() if k != f"i(vdd_{g})"}
        with pytest.raises(lane.LaneError):
            lane.energy(dropped, 0.7, (1e-9, 9e-9))
    with pytest.raises(lane.measure.MeasureError):
        lane.energy(w, 0.7, (1e-9, 11e-9))


# ------------------------------------------------------------------------------
# Progress of the segments
# ------------------------------------------------------------------------------
def test_simulated_time_is_the_last_reference_value(tmp_path):
    log = tmp_path / "lane.log"
    assert lane.simulated_time(log) is None
    log.write_text("Circuit: lane\nDoing analysis at TEMP = 100.000000\n")
    assert lane.simulated_time(log) is None
    log.write_text("Circuit: lane\n Reference value :  1.20000e-09\r Reference value :  3.45600e-09\r"
                   " Reference value :  garbled\r")
    assert lane.simulated_time(log) == pytest.approx(3.456e-9)
    # only the tail is read, so a long log costs nothing
    log.write_text(" Reference value :  1.00000e-12\r" * 20000 + " Reference value :  2.50000e-08\r")
    assert lane.simulated_time(log) == pytest.approx(2.5e-8)


class _Job:
    def __init__(self, done):
        self._done = done

    def done(self):
        return self._done


def test_progress_reports_running_segments_only(tmp_path, capsys):
    logs = [tmp_path / "segment0.log", tmp_path / "segment1.log", tmp_path / "segment2.log"]
    logs[0].write_text(" Reference value :  4.25000e-09\r")
    logs[1].write_text(" Reference value :  9.00000e-09\r")
    with lane.Progress(logs, [30e-9, 30e-9, 30e-9], [_Job(False), _Job(True), _Job(False)], seconds=0.01):
        for _ in range(500):
            if "segment 0" in capsys.readouterr().err:
                break
            time.sleep(0.01)
        else:
            pytest.fail("no progress line")
    err = capsys.readouterr().err
    assert "segment 1" not in err and "segment 2" not in err
