# ==============================================================================
# test_kickback.py -- known answers for the kickback measurement
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rajolo import characterise as ch
from rajolo import kickback as kb
from rajolo.bench import CYCLE, pwl_text
from rajolo.kickback import KickError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
APERTURE = 3e-12
READ = 80e-12
CROSSING = 130e-12             # odd clock crossing into each cycle


def load_bench():
    spec = importlib.util.spec_from_file_location("kickback_bench", ROOT / "benches" / "kickback.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def value_at(points, t):
    times, values = zip(*points)
    return float(np.interp(t, times, values))


def test_plan_ramps_each_state_and_flips_the_previous_bit_once():
    ramp, state, windows, stop = kb.plan((0.012, -0.012), 0.01, 6, 0.1)
    assert len(windows) == 2
    (a0, a1), (b0, b1) = windows
    assert a0 == pytest.approx(kb.SETTLE_CYCLES * CYCLE)
    assert a1 == pytest.approx(a0 + 6 * CYCLE)
    assert b0 == pytest.approx(a1 + kb.GAP_CYCLES * CYCLE)
    assert stop == pytest.approx(b1 + kb.STOP_AFTER)
    assert value_at(ramp, a0) == pytest.approx(0.002)
    assert value_at(ramp, a1) == pytest.approx(0.022)
    assert value_at(ramp, b0) == pytest.approx(-0.022)
    assert value_at(ramp, b1) == pytest.approx(-0.002)
    assert value_at(ramp, (a0 + a1) / 2) == pytest.approx(0.012)
    assert value_at(state, a1) == pytest.approx(0.1)
    assert value_at(state, b0) == pytest.approx(-0.1)
    assert value_at(state, stop) == pytest.approx(-0.1)
    for points in (ramp, state):
        times = [t for t, _ in points]
        assert all(b >= a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("args", [((0.0,), 0.01, 6, 0.1), ((0.0, 0.0), 0.0, 6, 0.1),
                                  ((0.0, 0.0), 0.01, 2, 0.1), ((0.0, 0.0), 0.01, 6, -0.1)])
def test_plan_refuses_a_bad_request(args):
    with pytest.raises(KickError):
        kb.plan(*args)


def test_pwl_text():
    assert pwl_text([(0.0, 0.1), (1e-9, -0.05)]) == "pwl(0.000000e+00 0.1 1.000000e-09 -0.05)"


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def synthetic_run(cycles=6, step=(4e-3, -2e-3), slope=-0.2, flip_at=3, undecided=None, stray=None):
    """Waveforms of a plan. The level at each crossing is known, and the
    kick adds the state's offset plus slope times the level between the
    crossing and the instant."""
    _, _, windows, stop = kb.plan((0.0, 0.0), 0.01, cycles, 0.1)
    t = np.arange(0.0, stop, 0.25e-12)
    n_cycles = int(np.ceil(stop / CYCLE))
    crossings = CROSSING + np.arange(n_cycles) * CYCLE
    crossings = crossings[crossings + READ < stop]
    clock = np.zeros_like(t)
    level = np.zeros_like(t)
    decision = np.full_like(t, -VDD)
    previous = np.full_like(t, VDD)
    previous[t > windows[0][1] + kb.FLIP_AFTER] = -VDD
    expected = {name: {"level": [], "instant": [], "decision": []} for name in kb.STATES}
    for k, at in enumerate(crossings):
        clock += np.clip((t - at) / 20e-12 + 0.5, 0, 1) * VDD - np.clip((t - at - CYCLE / 2) / 20e-12 + 0.5, 0, 1) * VDD
        name = "one" if at < windows[0][1] + kb.FLIP_AFTER else "zero"
        value = 0.01 * (k - 4)
        kick = step[kb.STATES.index(name)] + slope * value
        inside = (t >= at - 60e-12) & (t < at + 100e-12)
        level[inside] = value + kick * np.clip((t[inside] - at - 1e-12) / (APERTURE - 2e-12), 0, 1)
        level[inside & (t > at + APERTURE + 1e-12)] += 5e-3
        in_window = [w for w in windows if w[0] < at < w[1]]
        one = (k % (2 * cycles)) >= flip_at if undecided is None or k != undecided else None
        window = (t >= at + 40e-12) & (t < at + CYCLE + 40e-12)
        decision[window] = 0.0 if one is None else (VDD if one else -VDD)
        if in_window:
            expected[name]["level"].append(value)
            expected[name]["instant"].append(value + kick)
            expected[name]["decision"].append(bool(one))
    if stray is not None:
        near = np.abs(t - crossings[stray]) < 5e-12
        previous[near] = -previous[near]
    return t, level, clock, decision, previous, windows, expected


def test_read_gives_level_instant_and_decision_of_every_odd_clock():
    t, level, clock, decision, previous, windows, expected = synthetic_run()
    cycles = kb.read(t, level, clock, decision, previous, VDD, windows, APERTURE, READ)
    for name in kb.STATES:
        assert np.allclose(cycles[name]["level"], expected[name]["level"], atol=1e-9)
        assert np.allclose(cycles[name]["instant"], expected[name]["instant"], atol=1e-6)
        assert list(cycles[name]["decision"]) == expected[name]["decision"]
    assert len(cycles["one"]["level"]) == 6


def test_read_fails_on_an_undecided_slicer():
    t, level, clock, decision, previous, windows, _ = synthetic_run(undecided=4)
    with pytest.raises(KickError):
        kb.read(t, level, clock, decision, previous, VDD, windows, APERTURE, READ)


@pytest.mark.parametrize("stray", [3, 12])
def test_read_fails_when_the_previous_bit_leaves_its_state(stray):
    t, level, clock, decision, previous, windows, _ = synthetic_run(stray=stray)
    with pytest.raises(KickError):
        kb.read(t, level, clock, decision, previous, VDD, windows, APERTURE, READ)


def test_read_fails_on_a_missing_clock_or_a_bad_aperture():
    t, level, clock, decision, previous, windows, _ = synthetic_run()
    with pytest.raises(KickError):
        kb.read(t, level, np.zeros_like(clock), decision, previous, VDD, windows, APERTURE, READ)
    with pytest.raises(KickError):
        kb.read(t, level, clock, decision, previous, VDD, windows, -APERTURE, READ)
    with pytest.raises(KickError):
        kb.read(t, level, clock, decision, previous, VDD, windows[:1], APERTURE, READ)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_line_known_answer_in_either_order():
    levels = np.linspace(-0.02, 0.03, 9)
    steps = 3e-3 - 0.19 * levels
    for x, y in ((levels, steps), (levels[::-1], steps[::-1])):
        offset, slope, residual = kb.line(x, y)
        assert offset == pytest.approx(3e-3)
        assert slope == pytest.approx(-0.19)
        assert residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels, steps", [
    ([0.0, 0.01], [0.0, 0.0]),
    ([0.0, 0.01, 0.02], [0.0, 0.0]),
    ([0.0, 0.01, np.nan], [0.0, 0.0, 0.0]),
    ([0.01, 0.01, 0.01], [0.0, 0.001, 0.002]),
])
def test_line_fails_on_short_uneven_non_finite_or_flat(levels, steps):
    with pytest.raises(KickError):
        kb.line(levels, steps)


def test_threshold_known_answer():
    levels = np.array([-0.004, -0.002, 0.0, 0.002, 0.004])
    value, spacing = kb.threshold(levels, [False, False, True, True, True])
    assert value == pytest.approx(-0.001)
    assert spacing == pytest.approx(0.002)
    value, _ = kb.threshold(levels, [False, False, False, False, True])
    assert value == pytest.approx(0.003)


@pytest.mark.parametrize("levels, decisions", [
    ([0.0, 0.001, 0.002], [False, False, False]),
    ([0.0, 0.001, 0.002], [True, True, True]),
    ([0.0, 0.001, 0.002, 0.003], [False, True, False, True]),
    ([0.0, 0.001, 0.002], [True, False, False]),
    ([0.002, 0.001, 0.0], [False, False, True]),
    ([0.0, 0.001], [False, True, True]),
])
def test_threshold_fails_unless_one_rising_change(levels, decisions):
    with pytest.raises(KickError):
        kb.threshold(levels, decisions)


def state_cycles(offset, slope, flip, levels):
    levels = np.asarray(levels, dtype=float)
    return {"level": levels, "instant": levels + offset + slope * levels, "decision": levels > flip}


def test_review_gives_the_previous_bit_step_and_the_threshold_spread():
    levels = np.linspace(-0.012, 0.012, 13)
    cycles = {"one": state_cycles(4e-3, -0.2, 0.0025, levels),
              "zero": state_cycles(1e-3, -0.2, -0.0035, levels - 0.0005)}
    fig = kb.review(cycles)
    assert fig["kick_prev_bit_step_mv"] == pytest.approx(3.0)
    assert fig["kick_threshold_one_mv"] == pytest.approx(3.0)
    assert fig["kick_threshold_zero_mv"] == pytest.approx(-3.5)
    assert fig["kick_threshold_spread_mv"] == pytest.approx(6.5)
    assert fig["kick_threshold_resolution_mv"] == pytest.approx(2.0)
    assert fig["kick_slope"] == pytest.approx(-0.2)
    assert fig["kick_step_one_mv"] == pytest.approx(4.0 - 0.2 * -0.25)
    swapped = kb.review({"one": cycles["zero"], "zero": cycles["one"]})
    assert swapped["kick_prev_bit_step_mv"] == pytest.approx(-3.0)
    assert swapped["kick_threshold_spread_mv"] == pytest.approx(-6.5)


def test_review_steps_are_compared_at_one_level():
    levels = np.linspace(-0.012, 0.012, 13)
    cycles = {"one": state_cycles(2e-3, -0.1, 0.0045, levels),
              "zero": state_cycles(2e-3, -0.3, 0.0045, levels)}
    fig = kb.review(cycles)
    assert fig["kick_prev_bit_step_mv"] == pytest.approx(1e3 * 0.2 * 0.005)
    assert fig["kick_slope"] == pytest.approx(-0.2)


def test_review_fails_without_a_threshold():
    levels = np.linspace(-0.012, 0.012, 13)
    cycles = {"one": state_cycles(0.0, -0.2, 0.02, levels), "zero": state_cycles(0.0, -0.2, 0.0, levels)}
    with pytest.raises(KickError):
        kb.review(cycles)


def test_gain_from_the_shared_slope():
    levels = np.linspace(-0.12, 0.12, 12)
    one = state_cycles(3e-3, -0.19, 0.0, levels)
    zero = state_cycles(-1e-3, -0.19, 0.0, levels + 0.01)
    for cycles in ({"one": one, "zero": zero}, {"one": zero, "zero": one}):
        value, residual = kb.gain(cycles)
        assert value == pytest.approx(0.81)
        assert residual == pytest.approx(0.0, abs=1e-12)
    half = state_cycles(3e-3, -0.095, 0.0, levels)
    assert kb.gain({"one": half, "zero": half})[0] == pytest.approx(0.905)


def test_gain_fails_on_short_non_finite_or_flat_levels():
    levels = np.linspace(-0.12, 0.12, 12)
    good = state_cycles(0.0, -0.2, 0.0, levels)
    with pytest.raises(KickError):
        kb.gain({"one": good, "zero": state_cycles(0.0, -0.2, 0.0, levels[:2])})
    bad = dict(good, instant=np.where(levels > 0.1, np.nan, good["instant"]))
    with pytest.raises(KickError):
        kb.gain({"one": good, "zero": bad})
    flat = state_cycles(0.0, -0.2, 0.0, np.full(12, 0.01))
    with pytest.raises(KickError):
        kb.gain({"one": flat, "zero": flat})


def test_centre_known_answer():
    x = np.linspace(-0.1, 0.1, 201)
    zero, slope = kb.centre(x, 1.6 * (x - 0.0123))
    assert zero == pytest.approx(0.0123)
    assert slope == pytest.approx(1.6)


@pytest.mark.parametrize("x, y", [
    ([0.0, 0.1, 0.2], [0.1, 0.2, 0.3]),
    ([0.0, 0.1, 0.2], [0.1, 0.0, -0.1]),
    ([0.0, 0.1, 0.2, 0.3], [-0.1, 0.1, -0.1, 0.1]),
    ([0.2, 0.1, 0.0], [-0.1, 0.0, 0.1]),
    ([0.0, 0.1], [-0.1, np.nan]),
])
def test_centre_fails_without_one_rising_zero(x, y):
    with pytest.raises(KickError):
        kb.centre(x, y)


# ------------------------------------------------------------------------------
# Deck and bench
# ------------------------------------------------------------------------------
def test_kick_deck_fills_every_field():
    runner = ch.Runner("* header\n", "", "tt", ROOT / "build" / "unused", VDD)
    ramp, state, _, stop = kb.plan((0.0, 0.0), 0.05, 4, ch.KICK_HOLD)
    fields = runner.kick_fields({"ctle_cm": 0.53}, {"c_clkd": 0.5e-15, "c_clkdb": 0.6e-15}, ramp, state,
                                ".control\n.endc")
    body = ch.fill((ch.DECKS / "kick.cir").read_text(), fields)
    assert "xsum1   c1p c1n fb0p fb0n s1p s1n 0 0 0 vdd 0 0 vdd 0 dfe_summer" in body
    assert "xe1     s1p s1n ckdn fe1p fe1n qe1 qe1b 0 0 0 vdd 0 vdd 0 0 vdd 0 strongarm" in body


@pytest.mark.parametrize("step, ok", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_bench_judges_the_step_either_sign(step, ok):
    bench = load_bench()
    assert bench.judge({"kick_prev_bit_step_mv": step})[0] is ok
