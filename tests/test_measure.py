# ==============================================================================
# test_measure.py -- known answers for the lane measurements
# ==============================================================================
import numpy as np
import pytest

from rajolo import measure, prbs
from rajolo.measure import UI, MeasureError


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine_give_both_edges():
    f = 6e9
    t = np.linspace(0, 1e-9, 20001)
    phase = 0.3
    v = np.sin(2 * np.pi * f * t - phase)
    rise = measure.crossings(t, v, 0.0, rising=True)
    fall = measure.crossings(t, v, 0.0, rising=False)
    first = phase / (2 * np.pi * f)
    assert np.allclose(rise, first + np.arange(rise.size) / f, atol=2e-15)
    assert np.allclose(fall, first + (np.arange(fall.size) + 0.5) / f, atol=2e-15)


def test_crossing_level_is_honoured():
    t = np.linspace(0, 10e-12, 11)
    v = np.linspace(0, 1, 11)
    assert measure.crossings(t, v, 0.25)[0] == pytest.approx(2.5e-12)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.sample([0, 1e-12], [0, 1], [2e-12])


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
def test_word_stream_puts_bit_zero_first():
    t = np.array([0.0, 1e-9, 2e-9])
    vdd = 0.7
    bits = [np.full(3, vdd if i in (0, 5) else 0.0) for i in range(8)]
    stream = measure.word_stream(t, bits, [0.5e-9, 1.5e-9], vdd)
    assert list(stream[:8]) == [1, 0, 0, 0, 0, 1, 0, 0]
    assert list(stream[8:]) == list(stream[:8])


def test_word_stream_rejects_unknown_levels_and_no_bits():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError):
        measure.word_stream(t, [np.full(2, 0.35)] * 8, [0.5e-9], 0.7)
    with pytest.raises(MeasureError):
        measure.word_stream(t, [], [0.5e-9], 0.7)


# ------------------------------------------------------------------------------
# Alignment and errors
# ------------------------------------------------------------------------------
def test_align_finds_latency_and_counts_errors():
    sent = prbs.prbs7(400)
    received = np.concatenate([np.zeros(5, np.int8), sent])[:400].copy()
    for i in (100, 150, 300):
        received[i] ^= 1
    lag, errors, compared = measure.align(received, sent, 32, 254)
    assert lag == 5
    assert errors == 3
    assert compared == 400 - 32 - 5


def test_align_fails_on_noise_and_on_inverted_data():
    sent = prbs.prbs7(400)
    noise = np.random.default_rng(7).integers(0, 2, 400).astype(np.int8)
    with pytest.raises(MeasureError):
        measure.align(noise, sent, 32, 254)
    with pytest.raises(MeasureError):
        measure.align(1 - sent, sent, 32, 254)
    with pytest.raises(MeasureError):
        measure.align([], sent, 32, 254)


def test_align_uses_time_to_pick_one_period():
    sent = prbs.prbs7(600)
    received = sent[:450]
    times = 1e-9 + np.arange(450) * UI          # true delay 1 ns, lag 0
    lag, _, _ = measure.align(received, sent, 32, 254, times=times, sent_start=0.0)
    assert lag == 0
    late = 1e-9 + (np.arange(450) + 127) * UI   # same bits, one PRBS period later
    lag, _, _ = measure.align(received, sent, 32, 254, times=late, sent_start=0.0)
    assert lag == -127


# ------------------------------------------------------------------------------
# Eye, worst, drift
# ------------------------------------------------------------------------------
def test_eye_height_known_values_and_sign():
    values = np.array([0.10, 0.12, -0.08, -0.20])
    bits = np.array([1, 1, 0, 0])
    assert measure.eye_height(values, bits) == pytest.approx(0.18)
    assert measure.eye_height(values, 1 - bits) == pytest.approx(-0.32)
    with pytest.raises(MeasureError):
        measure.eye_height(values, np.ones(4))


def test_worst_takes_the_lower_in_either_order():
    assert measure.worst([0.05, 0.03]) == 0.03
    assert measure.worst([0.03, 0.05]) == 0.03
    with pytest.raises(MeasureError):
        measure.worst([])


def test_drift_of_a_ramp():
    t = np.linspace(0, 100e-9, 10001)
    v = 1e-3 * t / 1e-9                        # 1 mV per ns
    shift = measure.drift(t, v, 10e-9, 90e-9, 10e-9)
    assert shift == pytest.approx(70e-3, rel=1e-3)
    assert measure.drift(t, -v, 10e-9, 90e-9, 10e-9) == pytest.approx(-70e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.drift(t, v, 10e-9, 20e-9, 10e-9)


def _pulse_train(bits, centre):
    """Raised-cosine pulses of one UI on each side, peaks at n*UI + centre."""
    t = np.arange(0, (len(bits) + 2) * UI, 0.25e-12)
    v = np.zeros_like(t)
    for n, b in enumerate(bits):
        x = (t - n * UI - centre) / UI
        v += (2 * b - 1) * np.where(np.abs(x) < 1, 0.5 * (1 + np.cos(np.pi * x)), 0.0)
    return t, v


@pytest.mark.parametrize("centre", [7e-12, -11e-12])
def test_eye_centre_follows_the_pulse_peak(centre):
    bits = prbs.prbs7(200)
    t, v = _pulse_train(bits, centre)
    instants = np.arange(20, 180) * UI
    offset, offsets, heights = measure.eye_centre(t, v, instants, bits[20:180])
    assert offset == pytest.approx(centre, abs=0.1e-12)
    assert heights.max() == pytest.approx(2.0, rel=1e-2)
    assert offsets.size == heights.size


def _kickback(t, v, instants, bits, depth, start=2e-12, stop=9e-12):
    """Pulls every sample toward zero over a window after its instant, as a
    slicer's kickback does to the node it samples."""
    v = v.copy()
    for instant, b in zip(instants, bits):
        inside = (t > instant + start) & (t < instant + stop)
        v[inside] -= (2 * b - 1) * depth
    return v


@pytest.mark.parametrize("depth", [1.6, 1.6 - 0.005])
def test_eye_centre_bridges_the_kickback_dip(depth):
    bits = prbs.prbs7(200)
    centre = 4e-12
    t, v = _pulse_train(bits, centre)
    instants = np.arange(20, 180) * UI
    dipped = _kickback(t, v, instants, bits[20:180], depth)
    offset, _, _ = measure.eye_centre(t, dipped, instants, bits[20:180], mask=(0.25e-12, 12e-12))
    assert offset == pytest.approx(centre, abs=0.1e-12)
    # unbridged, the dip splits the eye and the centre lands elsewhere
    bare, _, _ = measure.eye_centre(t, dipped, instants, bits[20:180])
    assert abs(bare - centre) > 10e-12


def test_eye_centre_fails_on_an_eye_open_to_the_scan_end_or_closed():
    t = np.arange(0, 40 * UI, 0.5e-12)
    bits = prbs.prbs7(40)
    instants = np.arange(5, 30) * UI + UI / 2
    with pytest.raises(MeasureError):
        measure.eye_centre(t, np.full_like(t, 0.1), instants, bits[5:30])
    flat = np.where(bits[np.minimum((t / (3 * UI)).astype(int), 39)] == 1, 0.2, -0.2)
    with pytest.raises(MeasureError):
        measure.eye_centre(t, flat, instants, bits[5:30], span=UI / 4)


@pytest.mark.parametrize("mirror", [1, -1])
def test_half_height_centre_of_an_uneven_eye(mirror):
    # rises 1 a unit to 10 at x = 3, falls 2 a unit after it: half edges at -2 and 5.5
    x = np.arange(-20.0, 21.0)
    peak = 3.0 * mirror
    side = (x - peak) * mirror
    heights = np.where(side < 0, 10 + side, 10 - 2 * side)
    assert measure.half_height_centre(x, heights) == pytest.approx(1.75 * mirror)
    assert measure.half_height_centre(x * 2e-12, heights) == pytest.approx(3.5e-12 * mirror)


def test_half_height_centre_fails_on_garbled_or_open_scans():
    x = np.arange(-5.0, 6.0)
    tent = 5 - np.abs(x)
    with pytest.raises(MeasureError):
        measure.half_height_centre(x[:-1], tent)
    with pytest.raises(MeasureError):
        measure.half_height_centre(x[::-1], tent)
    with pytest.raises(MeasureError):
        measure.half_height_centre(x, np.where(x == 2, np.nan, tent))
    with pytest.raises(MeasureError):
        measure.half_height_centre(x, -np.ones_like(x))
    with pytest.raises(MeasureError):
        measure.half_height_centre(x, 10 - np.abs(x))


def test_masked_bridges_the_window_and_refuses_the_scan_end():
    offsets = np.arange(-5.0, 6.0)
    heights = np.array([0, 1, 2, 3, 4, 0, 0, 3, 2, 1, 0], dtype=float)
    bridged = measure.masked(offsets, heights, (-0.5, 1.5))
    assert list(bridged[4:8]) == [4.0, pytest.approx(11 / 3), pytest.approx(10 / 3), 3.0]
    assert list(measure.masked(offsets, heights, None)) == list(heights)
    with pytest.raises(MeasureError):
        measure.masked(offsets, heights, (3.5, 9.0))


def test_largest_keeps_the_sign_in_either_order():
    assert measure.largest([1.5, -3.0]) == -3.0
    assert measure.largest([-3.0, 1.5]) == -3.0
    assert measure.largest([2.0, -0.5]) == 2.0
    with pytest.raises(MeasureError):
        measure.largest([])
    with pytest.raises(MeasureError):
        measure.largest([1.0, np.nan])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------
def test_energy_per_bit_of_constant_power():
    t = np.linspace(0, 10e-9, 1001)
    p = np.full_like(t, 1e-3)
    assert measure.energy_per_bit(t, p, 1e-9, 9e-9) == pytest.approx(1e-3 * UI)
    assert measure.energy_per_bit(t, 2 * p, 1e-9, 9e-9) == pytest.approx(2e-3 * UI)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, p, 1e-9, 11e-9)


# ------------------------------------------------------------------------------
# Edge and error samples
# ------------------------------------------------------------------------------
def test_decided_marks_samples_near_threshold():
    t = np.linspace(0, 100e-12, 101)
    v = (t - 50e-12) * 1e9                      # 1 mV per ps through zero at 50 ps
    out = measure.decided(t, v, [20e-12, 49e-12, 80e-12], 0.0, 3e-12, 5e-3)
    assert list(out) == [0, -1, 1]
    shifted = measure.decided(t, v, [20e-12, 80e-12], 0.040, 3e-12, 5e-3)
    assert list(shifted) == [0, 0]


def test_compare_decided_skips_undecided():
    assert measure.compare_decided([1, 0, 1, 1], [1, -1, 0, 1]) == (1, 3)
    with pytest.raises(MeasureError):
        measure.compare_decided([1, 0], [1])


def test_fit_threshold_takes_the_middle_of_the_gap():
    values = np.array([0.30, 0.10, 0.20, 0.35, 0.05, 0.26])
    decisions = (values > 0.22).astype(int)
    threshold, misfits = measure.fit_threshold(values, decisions)
    assert threshold == pytest.approx(0.23)
    assert misfits == 0
    doubled, _ = measure.fit_threshold(2 * values, decisions)
    assert doubled == pytest.approx(0.46)


def test_fit_threshold_counts_a_decision_against_the_level():
    values = np.linspace(0.0, 0.5, 51)
    decisions = (values > 0.25).astype(int)
    decisions[10] = 1
    threshold, misfits = measure.fit_threshold(values, decisions)
    assert misfits == 1
    assert 0.24 < threshold < 0.26


def test_fit_threshold_fails_on_one_decision_and_on_garbled_input():
    with pytest.raises(MeasureError):
        measure.fit_threshold([0.1, 0.2, 0.3], [0, 0, 0])
    with pytest.raises(MeasureError):
        measure.fit_threshold([0.1, 0.2, 0.3], [0, 1])
    with pytest.raises(MeasureError):
        measure.fit_threshold([0.1, 0.2, 0.3], [0, 2, 1])
    with pytest.raises(MeasureError):
        measure.fit_threshold([0.1, np.nan, 0.3], [0, 1, 1])


def test_threshold_band_spans_the_overlap_or_the_gap():
    values = np.array([0.10, 0.20, 0.24, 0.26, 0.30, 0.40])
    threshold, low, high, misfits = measure.threshold_band(values, [0, 0, 1, 0, 1, 1])
    assert (low, high) == (0.24, 0.26) and misfits == 1
    threshold, low, high, misfits = measure.threshold_band(values, [0, 0, 0, 1, 1, 1])
    assert (low, high) == (0.24, 0.26) and misfits == 0
    assert threshold == pytest.approx(0.25)


def test_decided_band_judges_outside_the_band_only():
    t = np.linspace(0, 100e-12, 101)
    v = (t - 50e-12) * 1e9                      # 1 mV per ps through zero at 50 ps
    out = measure.decided_band(t, v, [20e-12, 45e-12, 52e-12, 58e-12, 80e-12], -0.004, 0.002, 1e-12, 2e-3)
    assert list(out) == [0, -1, -1, 1, 1]
    with pytest.raises(MeasureError):
        measure.decided_band(t, v, [20e-12], 0.01, -0.01)


def test_votes_early_and_late():
    data = np.array([0, 1, 1, 0, 1])
    early_edges = np.array([0, 1, 1, 0])        # equal to the earlier bit
    late_edges = np.array([1, 1, 0, 1])         # equal to the later bit
    assert measure.votes(data, early_edges) == (3, 0)
    assert measure.votes(data, late_edges) == (0, 3)
    with pytest.raises(MeasureError):
        measure.votes([1], [])


# ------------------------------------------------------------------------------
# Calibration residual (review R5)
# ------------------------------------------------------------------------------
def test_residual_is_taken_at_the_sampling_instants():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location(
        "review", Path(__file__).resolve().parent.parent / "benches" / "review.py")
    review = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(review)

    t = np.arange(0, 10e-9, 1e-12)
    ck = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 6e9 * t - 0.5))
    sp = 0.5 + 0.4e-3 * np.sin(2 * np.pi * 6e9 * t - 0.5) + 2e-3 * (np.abs((t % 166.67e-12) - 80e-12) < 2e-12)
    sn = np.full_like(t, 0.5)
    worst, count = review.residual(t, sp, sn, ck, 0.7, 0.0, 1e-9)
    assert count > 40
    assert worst < 0.05e-3          # the 2 mV spikes lie between the instants
    worst_late, _ = review.residual(t, sp, sn, ck, 0.7, 80e-12 - (0.5 / (2 * np.pi * 6e9)), 1e-9)
    assert worst_late > 1.9e-3      # and are found when the instants move onto them
    with pytest.raises(review.ReviewError):
        review.residual(t, sp, sn, ck, 0.7, 0.0, 9.9e-9)


# ------------------------------------------------------------------------------
# Crossing shift between two runs of the same clock
# ------------------------------------------------------------------------------
def _clock(shift, periods=20, period=166.7e-12):
    t = np.linspace(0, periods * period, periods * 400 + 1)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * (t - shift) / period)


@pytest.mark.parametrize("late", [0.3e-12, -0.45e-12])
def test_crossing_shift_known_answer_and_sign(late):
    t_a, v_a = _clock(0.0)
    t_b, v_b = _clock(late)
    worst, mean = measure.crossing_shift(t_a, v_a, t_b, v_b, 0.35, 0.2e-9, 3.0e-9)
    assert worst == pytest.approx(late, abs=0.02e-12)
    assert mean == pytest.approx(late, abs=0.02e-12)


def test_crossing_shift_keeps_the_largest_in_both_orders():
    t, v = _clock(0.0)
    bumped = v.copy()
    bumped[(t > 1.0e-9) & (t < 1.1e-9)] = np.interp(t[(t > 1.0e-9) & (t < 1.1e-9)] - 2e-12, t, v)
    forward, _ = measure.crossing_shift(t, v, t, bumped, 0.35, 0.2e-9, 3.0e-9)
    backward, _ = measure.crossing_shift(t, bumped, t, v, 0.35, 0.2e-9, 3.0e-9)
    assert forward == pytest.approx(2e-12, abs=0.05e-12)
    assert backward == pytest.approx(-2e-12, abs=0.05e-12)


def test_crossing_shift_fails_on_a_missing_crossing_or_empty_window():
    t_a, v_a = _clock(0.0)
    t_b, v_b = _clock(0.0)
    v_b[(t_b > 1.0e-9) & (t_b < 1.2e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.crossing_shift(t_a, v_a, t_b, v_b, 0.35, 0.2e-9, 3.0e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_shift(t_a, v_a, t_a, v_a, 0.35, 5e-9, 6e-9)
