# ==============================================================================
# test_clocks.py -- known answers for the clock spacing measurement
# ==============================================================================
import numpy as np
import pytest

from rajolo import clocks
from rajolo.clocks import PERIOD, ClockError

VDD = 0.7
EDGE = 12e-12


def clock(t, rises, duty=0.45):
    """Trapezoid clock whose 50 % rising crossings sit at rises."""
    points = []
    for rise in rises:
        fall = rise + duty * PERIOD
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels, left=0.0, right=0.0)


def pair(spacing, count=12, first=30e-12, duty_even=0.45, duty_odd=0.55):
    t = np.arange(0.0, (count + 2) * PERIOD, 0.25e-12)
    even = first + PERIOD * np.arange(count)
    odd = even + spacing
    return t, clock(t, even, duty_even), clock(t, odd, duty_odd)


def edges(t, v):
    return clocks.rising_edges(t, v, VDD / 2)


# ------------------------------------------------------------------------------
# Free-running pair
# ------------------------------------------------------------------------------
def test_known_spacing_is_found_whatever_the_duty():
    t, even, odd = pair(74.65e-12)
    spacing = clocks.pair_spacings(edges(t, even), edges(t, odd))
    assert spacing.size >= 11
    assert np.allclose(spacing, 74.65e-12, atol=0.02e-12)


def test_swapped_clocks_give_the_other_half():
    t, even, odd = pair(74.65e-12)
    spacing = clocks.pair_spacings(edges(t, odd), edges(t, even))
    assert np.allclose(spacing, PERIOD - 74.65e-12, atol=0.02e-12)


def test_threshold_is_honoured():
    t = np.linspace(0.0, 40e-12, 401)
    ramp = np.clip((t - 10e-12) / 20e-12, 0.0, 1.0) * VDD
    wave = np.concatenate([ramp, ramp[::-1], ramp])
    time = np.concatenate([t, t + 40.1e-12, t + 80.2e-12])
    assert clocks.rising_edges(time, wave, 0.25 * VDD)[0] == pytest.approx(15e-12, abs=1e-15)


def test_odd_clock_at_twice_the_rate_fails():
    t = np.arange(0.0, 8 * PERIOD, 0.25e-12)
    even = clock(t, 30e-12 + PERIOD * np.arange(6))
    odd = clock(t, 60e-12 + PERIOD / 2 * np.arange(12), duty=0.3)
    with pytest.raises(ClockError):
        clocks.pair_spacings(edges(t, even), edges(t, odd))


def test_stopped_odd_clock_fails():
    t, even, odd = pair(83.3e-12)
    odd[t > 5 * PERIOD] = 0.0
    with pytest.raises(ClockError):
        clocks.pair_spacings(edges(t, even), edges(t, odd))


def test_missing_and_garbled_waveforms_fail():
    t, even, odd = pair(83.3e-12)
    with pytest.raises(ClockError):
        clocks.rising_edges(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(ClockError):
        clocks.rising_edges(t[:-1], even, VDD / 2)
    broken = even.copy()
    broken[100] = np.nan
    with pytest.raises(ClockError):
        clocks.rising_edges(t, broken, VDD / 2)
    backwards = t.copy()
    backwards[50] = backwards[49]
    with pytest.raises(ClockError):
        clocks.rising_edges(backwards, even, VDD / 2)
    with pytest.raises(ClockError):
        clocks.pair_spacings([], edges(t, odd))
    with pytest.raises(ClockError):
        clocks.pair_spacings(edges(t, even)[::-1], edges(t, odd))


def test_a_code_step_between_the_edges_shows_in_that_pair():
    step = PERIOD / 128
    count = 10
    even = 30e-12 + PERIOD * np.arange(count) + step * (np.arange(count) >= 5)
    odd = 30e-12 + 83.3e-12 + PERIOD * np.arange(count) + step * (np.arange(count) >= 4)
    t = np.arange(0.0, (count + 2) * PERIOD, 0.25e-12)
    spacing = clocks.pair_spacings(edges(t, clock(t, even)), edges(t, clock(t, odd)))
    assert spacing[4] == pytest.approx(83.3e-12 + step, abs=0.02e-12)
    assert np.allclose(np.delete(spacing, 4), 83.3e-12, atol=0.02e-12)


# ------------------------------------------------------------------------------
# Worst case and limit
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[80.9e-12, 85.7e-12, 83.3e-12], [85.7e-12, 83.3e-12, 80.9e-12]])
def test_extremes_in_either_order(values):
    assert clocks.extremes(values) == (80.9e-12, 85.7e-12)


@pytest.mark.parametrize("outlier", [80.7e-12, 85.9e-12])
def test_one_spacing_outside_the_limit_fails(outlier):
    assert clocks.within([83.3e-12, 82.0e-12, 84.6e-12])
    assert not clocks.within([83.3e-12, outlier])
    assert not clocks.within([outlier, 83.3e-12])


def test_no_spacing_or_a_non_finite_one_fails():
    with pytest.raises(ClockError):
        clocks.extremes([])
    with pytest.raises(ClockError):
        clocks.extremes([83.3e-12, np.inf])


# ------------------------------------------------------------------------------
# Regular pairs and irregular cycles
# ------------------------------------------------------------------------------
def test_regular_pairs_give_the_spacing_and_no_irregular_cycle():
    t, even, odd = pair(79.0e-12)
    spacing, irregular = clocks.regular_spacings(edges(t, even), edges(t, odd))
    assert irregular == 0
    assert spacing.size == 11
    assert np.allclose(spacing, 79.0e-12, atol=0.02e-12)


def test_a_lost_even_edge_and_an_extra_odd_edge_are_counted():
    count = 12
    even = 30e-12 + PERIOD * np.arange(count)
    odd = even + 83.3e-12
    t = np.arange(0.0, (count + 2) * PERIOD, 0.25e-12)
    spacing, irregular = clocks.regular_spacings(np.delete(even, 5), odd)
    assert irregular == 1
    assert np.allclose(spacing, 83.3e-12, atol=1e-15)
    extra = np.sort(np.append(odd, odd[7] + 0.4 * PERIOD))
    spacing, irregular = clocks.regular_spacings(edges(t, clock(t, even)), edges(t, clock(t, extra, duty=0.2)))
    assert irregular == 1
    assert spacing.size == count - 2


def test_no_regular_pair_fails():
    even = 30e-12 + PERIOD * np.arange(6)
    with pytest.raises(ClockError):
        clocks.regular_spacings(even, np.sort(np.concatenate([even + 20e-12, even + 90e-12])))
    with pytest.raises(ClockError):
        clocks.regular_spacings(even[:1], even + 83.3e-12)
