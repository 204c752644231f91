# ==============================================================================
# test_idle.py -- known answers for the idle bench's measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import idle  # noqa: E402
from idle import CYCLE, IdleError  # noqa: E402
from rajolo.measure import MeasureError  # noqa: E402

VDD = 0.7


def square(t, period, delay=0.0, high=VDD):
    """Clock that rises at delay + k * period, half a period high."""
    return np.where(((t - delay) % period) < period / 2, high, 0.0)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 1.0, 101)
    assert idle.window_mean(t, t, 0.2, 0.6) == pytest.approx(0.4, abs=1e-12)
    assert idle.window_mean(t, t, 0.205, 0.6) == pytest.approx(0.4025, abs=1e-12)


def test_cycle_power_takes_the_supply_current_sign_and_whole_cycles():
    t = np.linspace(0.0, 4e-9, 40001)
    drawn = 2e-3 / VDD
    ripple = 3e-3 * np.sin(2 * np.pi * t / CYCLE)
    current = -drawn + ripple
    assert idle.cycle_power(t, current, VDD, 3e-9, 12) == pytest.approx(2e-3, rel=1e-4)
    assert idle.cycle_power(t, -current, VDD, 3e-9, 12) == pytest.approx(-2e-3, rel=1e-4)
    assert idle.cycle_power(t, 2 * current, VDD, 3e-9, 6) == pytest.approx(4e-3, rel=1e-4)


def test_cycle_power_fails_outside_the_run_or_without_a_cycle():
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.full_like(t, -1e-3)
    with pytest.raises(IdleError):
        idle.cycle_power(t, current, VDD, 1e-9, 12)
    with pytest.raises(IdleError):
        idle.cycle_power(t, current, VDD, 1e-9, 0)
    with pytest.raises(MeasureError):
        idle.cycle_power(t, current[:-1], VDD, 1e-9, 1)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        idle.cycle_power(t, garbled, VDD, 1e-9, 1)


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
def test_rising_count_counts_rising_edges_only():
    t = np.linspace(0.0, 2e-9, 20001)
    clock = square(t, CYCLE, delay=10e-12)
    assert idle.rising_count(t, clock, VDD, 0.05e-9, 0.05e-9 + 6 * CYCLE) == 6
    falling_only = np.where(t < 1e-9, VDD, 0.0)
    assert idle.rising_count(t, falling_only, VDD, 0.0, 2e-9) == 0
    assert idle.rising_count(t, VDD - falling_only, VDD, 0.0, 2e-9) == 1


def test_missing_edges_of_a_clock_with_a_gap():
    t = np.linspace(0.0, 4e-9, 40001)
    clock = square(t, CYCLE, delay=10e-12)
    assert idle.missing_edges(t, clock, VDD, 0.5e-9, 3.5e-9, CYCLE) == 0
    gap = (t > 1.0e-9) & (t < 1.0e-9 + 3 * CYCLE)
    assert idle.missing_edges(t, np.where(gap, 0.0, clock), VDD, 0.5e-9, 3.5e-9, CYCLE) == 3
    halved = square(t, 2 * CYCLE, delay=10e-12)
    assert idle.missing_edges(t, halved, VDD, 0.5e-9, 3.5e-9, CYCLE) == 9
    with pytest.raises(IdleError):
        idle.missing_edges(t, clock, VDD, 0.5e-9, 0.5e-9 + CYCLE / 2, CYCLE)


def test_clock_phase_known_answer_and_wrap():
    t = np.linspace(0.0, 2e-9, 200001)
    assert idle.clock_phase(t, square(t, CYCLE, delay=30e-12), VDD, 0.1e-9, 1.9e-9, 0.0) \
        == pytest.approx(30e-12, abs=0.05e-12)
    assert idle.clock_phase(t, square(t, CYCLE, delay=30e-12), VDD, 0.1e-9, 1.9e-9, 20e-12) \
        == pytest.approx(10e-12, abs=0.05e-12)
    # edges 1 ps either side of the reference average to it, not to half a cycle
    rises = np.arange(12) * CYCLE + np.where(np.arange(12) % 2 == 0, -1e-12, 1e-12)
    edge_wave = np.zeros_like(t)
    for r in rises:
        edge_wave = np.where((t >= r) & (t < r + 20e-12), VDD, edge_wave)
    phase = idle.clock_phase(t, edge_wave, VDD, 0.05e-9, 1.9e-9, 0.0)
    assert min(phase, CYCLE - phase) < 0.1e-12
    with pytest.raises(IdleError):
        idle.clock_phase(t, np.zeros_like(t), VDD, 0.1e-9, 1.9e-9, 0.0)


def test_phase_shift_sign_and_wrap():
    assert idle.phase_shift(20e-12, 25e-12) == pytest.approx(5e-12)
    assert idle.phase_shift(25e-12, 20e-12) == pytest.approx(-5e-12)
    assert idle.phase_shift(CYCLE - 2e-12, 3e-12) == pytest.approx(5e-12)
    assert idle.phase_shift(3e-12, CYCLE - 2e-12) == pytest.approx(-5e-12)


# ------------------------------------------------------------------------------
# Held states and trim levels
# ------------------------------------------------------------------------------
def test_recovery_tau_known_answer_both_signs_and_no_recovery():
    t = np.linspace(0.0, 10e-9, 100001)
    wake = 2e-9
    for tau in (5e-9, 2.5e-9):
        for deficit in (-0.1, 0.06):
            v = 0.45 + np.where(t < wake, deficit, deficit * np.exp(-(t - wake) / tau))
            assert idle.recovery_tau(t, v, 0.45, 3e-9, 9e-9) == pytest.approx(tau, rel=0.01)
    assert idle.recovery_tau(t, np.full_like(t, 0.451), 0.45, 3e-9, 9e-9) == 0.0
    growing = 0.45 - 0.01 * np.exp(t / 5e-9)
    with pytest.raises(IdleError):
        idle.recovery_tau(t, growing, 0.45, 3e-9, 9e-9)
    crossed = 0.45 - 0.05 * np.cos(t / 2e-9)
    with pytest.raises(IdleError):
        idle.recovery_tau(t, crossed, 0.45, 3e-9, 9e-9)


def test_level_reads_both_rails_and_refuses_mid_rail():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, VDD / 2, VDD])
    assert idle.level(t, v, VDD, 0.1e-9) == 0
    assert idle.level(t, v, VDD, 1.9e-9) == 1
    with pytest.raises(IdleError):
        idle.level(t, v, VDD, 1e-9)
    with pytest.raises(MeasureError):
        idle.level(t, v, VDD, 3e-9)


def test_worst_shift_in_both_orders_and_signs():
    before = {"d0": 0.010, "d1": -0.020}
    assert idle.worst_shift(before, {"d0": 0.011, "d1": -0.023}) == (pytest.approx(0.003), "d1")
    assert idle.worst_shift(before, {"d0": 0.013, "d1": -0.021}) == (pytest.approx(0.003), "d0")
    assert idle.worst_shift(before, {"d0": 0.004, "d1": -0.020}) == (pytest.approx(0.006), "d0")
    assert idle.worst_shift(before, {"d0": 0.010, "d1": -0.011}) == (pytest.approx(0.009), "d1")


def test_worst_shift_and_changed_fail_on_unmatched_slicers():
    with pytest.raises(IdleError):
        idle.worst_shift({"d0": 0.01}, {"d1": 0.01})
    with pytest.raises(IdleError):
        idle.worst_shift({}, {})
    with pytest.raises(IdleError):
        idle.changed({"d0": 1}, {"d0": 1, "d1": 0})


def test_changed_counts_each_flip_once():
    assert idle.changed({"a": 1, "b": 0, "c": 1}, {"a": 1, "b": 0, "c": 1}) == 0
    assert idle.changed({"a": 1, "b": 0, "c": 1}, {"a": 0, "b": 1, "c": 1}) == 2


def test_strobe_before_takes_the_last_rising_edge():
    t = np.linspace(0.0, 2e-9, 20001)
    clock = square(t, 1e-9 / 1.5, delay=0.1e-9)
    assert idle.strobe_before(t, clock, VDD, 1.0e-9) == pytest.approx(0.1e-9 + 1e-9 / 1.5, abs=0.2e-12)
    with pytest.raises(IdleError):
        idle.strobe_before(t, clock, VDD, 0.05e-9)


def test_measure_run_fails_on_a_missing_vector():
    t = np.linspace(0.0, idle.STOP, 1001)
    waves = {"time": t, "i(vdd_fe)": np.full_like(t, -1e-3)}
    with pytest.raises(IdleError):
        idle.measure_run(waves, VDD)


# ------------------------------------------------------------------------------
# Whole run on made-up waveforms
# ------------------------------------------------------------------------------
def made_up_run(flip=None, logic_stops=False, slicers_run=False, lag=None, slow=None):
    """Waves of a run whose figures are known: every group draws 1 mA in
    mission and 0.2 mA in idle, d1's trim level falls 2 mV in idle and is
    0.5 mV short after wake, and no gate leaves its common mode."""
    t = np.arange(0.0, idle.STOP + 0.25e-12, 0.25e-12)
    in_idle = (t > idle.PD_RISE + 10e-12) & (t < idle.PD_FALL + 10e-12)
    waves = {"time": t, "v(pd)": np.where(in_idle, VDD, 0.0)}
    for g in idle.GROUPS:
        waves[f"i(vdd_{g})"] = np.where(in_idle, -0.2e-3, -1e-3)
    for c in idle.CLOCKS:
        waves[f"v({c})"] = square(t, CYCLE, delay=20e-12)
        waves[f"i(v{c})"] = np.zeros_like(t)
    for c in idle.SLICER_CLOCKS:
        clock = square(t, CYCLE, delay=50e-12)
        waves[f"v(xlane.{c})"] = clock if slicers_run else np.where(in_idle, 0.0, clock)
    for c in idle.DESER_CLOCKS:
        waves[f"v(xlane.{c})"] = square(t, CYCLE, delay=60e-12)
    logic = square(t, idle.WORD, delay=0.6e-9)
    waves["v(clk_logic)"] = np.where(in_idle, 0.0, logic) if logic_stops else logic
    waves["v(clk_word)"] = square(t, idle.WORD / 2, delay=0.6e-9)
    for w in idle.WORD_NAMES:
        for i in range(8):
            waves[f"v({w}{i})"] = np.full_like(t, VDD * (i % 2))
    for k, s in enumerate(idle.SLICERS):
        q = np.full_like(t, VDD * (k % 2))
        if s == flip:
            q = np.where(t > idle.PD_RISE + 1e-9, VDD - q, q)
        waves[f"v(xlane.q{s})"] = q
        waves[f"v(xlane.x{s}.ap)"] = np.full_like(t, 0.45 + 0.01 * k)
        an = np.full_like(t, 0.45)
        if s == "d1":
            an = np.where(in_idle, 0.452, np.where(t > idle.PD_FALL, 0.4505, 0.45))
        waves[f"v(xlane.x{s}.an)"] = an
    if lag is not None:
        for s in idle.SLICERS:
            own = 1.5 * lag if s == slow else lag
            sag = np.where(t < idle.PD_RISE, 0.0, np.where(t < idle.PD_FALL, -0.1,
                                                             -0.1 * np.exp(-(t - idle.PD_FALL) / own)))
            waves[f"v(xlane.x{s}.ap)"] = waves[f"v(xlane.x{s}.ap)"] + sag
            waves[f"v(xlane.x{s}.an)"] = waves[f"v(xlane.x{s}.an)"] + sag
    for n in ("c2p", "c2n", "s0p", "s0n", "s1p", "s1n", "slicer_en"):
        waves[f"v(xlane.{n})"] = np.full_like(t, 0.5)
    return waves


def test_measure_run_known_answers():
    fig = idle.measure_run(made_up_run(), VDD)
    assert fig["sch_mission_power_mw"] == pytest.approx(6 * 0.7, rel=1e-3)
    assert fig["sch_idle_power_mw"] == pytest.approx(6 * 0.14, rel=1e-3)
    assert fig["sch_idle_power_pct"] == pytest.approx(20.0, rel=1e-3)
    assert fig["sch_idle_dfe_uw"] == pytest.approx(140.0, rel=1e-3)
    assert fig["sch_mission_dfe_mw"] == pytest.approx(0.7, rel=1e-3)
    assert fig["sch_idle_trim_shift_mv"] == pytest.approx(2.0, abs=1e-6)
    assert fig["sch_wake_trim_shift_mv"] == pytest.approx(0.5, abs=1e-6)
    assert fig["sch_wake_trim_tau_ns"] == 0.0
    assert fig["sch_idle_code_errors"] == 0
    assert fig["sch_idle_slicer_clock_edges"] == 0
    assert fig["sch_idle_logic_clock_missing"] == 0
    assert fig["sch_idle_deser_clock_missing"] == 0
    assert fig["sch_wake_slicer_clock_missing"] == 0


def test_measure_run_counts_a_flipped_slicer_a_stopped_logic_clock_and_running_slicers():
    assert idle.measure_run(made_up_run(flip="e1"), VDD)["sch_idle_code_errors"] == 2
    stopped = idle.measure_run(made_up_run(logic_stops=True), VDD)
    assert stopped["sch_idle_logic_clock_missing"] == stopped["sch_idle_logic_clocks_expected"] > 0
    running = idle.measure_run(made_up_run(slicers_run=True), VDD)
    assert running["sch_idle_slicer_clock_edges"] >= 4 * 17


def test_measure_run_takes_the_slowest_trim_recovery():
    fig = idle.measure_run(made_up_run(lag=4e-9), VDD)
    assert fig["sch_wake_trim_tau_ns"] == pytest.approx(4.0, rel=0.01)
    assert fig["sch_idle_trim_shift_mv"] == pytest.approx(2.0, abs=1e-6)
    for slow in ("d0", "x1"):
        fig = idle.measure_run(made_up_run(lag=4e-9, slow=slow), VDD)
        assert fig["sch_wake_trim_tau_ns"] == pytest.approx(6.0, rel=0.01)
