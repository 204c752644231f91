# ==============================================================================
# test_pulse.py -- cursors and the one-tap DFE eye estimate
# ==============================================================================
import numpy as np
import pytest

from rajolo import pulse
from rajolo.measure import UI, MeasureError


def test_dfe_eye_known_cursors():
    k = np.array([-1, 0, 1, 2, 3])
    h = np.array([0.005, 0.100, 0.050, -0.020, 0.010])
    assert pulse.dfe_eye(k, h, 0.050) == pytest.approx(2 * (0.100 - 0.035))
    assert pulse.dfe_eye(k, h, 0.0) == pytest.approx(2 * (0.100 - 0.050 - 0.035))
    assert pulse.dfe_eye(k, h, 0.100) == pytest.approx(2 * (0.100 - 0.050 - 0.035))
    with pytest.raises(MeasureError):
        pulse.dfe_eye([0, 2], [0.1, 0.01], 0.0)


def test_best_instant_lands_on_the_peak_of_a_symmetric_pulse():
    t = np.arange(0, 2e-9, 0.5e-12)
    peak = 0.7e-9
    y = 0.1 * np.exp(-((t - peak) / 20e-12) ** 2)
    instant, eye, (k, h, tap) = pulse.best_instant(t, y, lambda h1: h1)
    assert instant == pytest.approx(peak, abs=1e-12)
    assert eye == pytest.approx(2 * 0.1, rel=1e-3)


def test_best_instant_moves_off_the_peak_when_a_post_cursor_cannot_be_cut():
    t = np.arange(0, 2e-9, 0.5e-12)
    y = 0.1 * np.exp(-((t - 0.7e-9) / 40e-12) ** 2) + 0.06 * np.exp(-((t - 0.7e-9 - 2 * UI) / 40e-12) ** 2)
    late, _, _ = pulse.best_instant(t, y, lambda h1: h1)
    assert late < 0.7e-9


def test_ones_level_adds_every_other_cursor_magnitude():
    k = np.array([-1, 0, 1, 2, 3])
    h = np.array([0.005, 0.100, 0.030, -0.020, 0.010])
    assert pulse.ones_level(k, h) == pytest.approx(0.165)
    assert pulse.ones_level(k, h * np.array([1, 1, -1, -1, 1])) == pytest.approx(0.165)
    assert pulse.isi_beyond_h1(k, h) == pytest.approx(0.035)


def test_ones_level_and_isi_fail_on_garbled_cursors():
    with pytest.raises(MeasureError):
        pulse.ones_level([-1, 0, 2], [0.01, 0.1, 0.01])
    with pytest.raises(MeasureError):
        pulse.ones_level([0, 1], [-0.1, 0.02])
    with pytest.raises(MeasureError):
        pulse.isi_beyond_h1([0, 1, 2], [0.1, np.nan, 0.0])
    with pytest.raises(MeasureError):
        pulse.isi_beyond_h1([0, 1, 2], [0.1, 0.02])
    with pytest.raises(MeasureError):
        pulse.ones_level([0, 0, 1], [0.1, 0.1, 0.02])


def test_peak_lag_in_both_orders():
    t = np.arange(0, 1e-9, 0.5e-12)
    early = np.exp(-((t - 300e-12) / 20e-12) ** 2)
    late = 0.5 * np.exp(-((t - 312e-12) / 20e-12) ** 2)
    assert pulse.peak_lag(t, early, late) == pytest.approx(12e-12, abs=0.6e-12)
    assert pulse.peak_lag(t, late, early) == pytest.approx(-12e-12, abs=0.6e-12)
    with pytest.raises(MeasureError):
        pulse.peak_lag(t, early, late[:-1])
