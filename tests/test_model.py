# ==============================================================================
# test_model.py -- model bench measurements on known signals
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

F = 47.3e3


def tone_series(amplitude, phase, f=F, periods=5, points=4000, offset=0.0, drift=0.0):
    t = np.linspace(0, periods / f, points)
    return t, amplitude * np.sin(2 * math.pi * f * t + phase) + offset + drift * t


# ------------------------------------------------------------------------------
# Sine fit and transfer
# ------------------------------------------------------------------------------
def test_sine_fit_amplitude_and_phase():
    t, y = tone_series(0.1, 0.3, offset=0.02, drift=1e3)
    a = bench.sine_fit(t, y, F)
    assert abs(a) == pytest.approx(0.1, rel=1e-6)
    assert np.angle(a) == pytest.approx(0.3, abs=1e-6)


def test_transfer_half_gain_and_lag():
    t, x = tone_series(0.1, 0.0)
    _, y = tone_series(0.05, -math.radians(30))
    h = bench.transfer(t, x, y, F)
    assert float(bench.db(h)) == pytest.approx(-6.0206, abs=1e-3)
    assert math.degrees(np.angle(h)) == pytest.approx(-30.0, abs=1e-3)


def test_transfer_ignores_other_tone():
    t, x = tone_series(0.1, 0.0)
    _, y = tone_series(0.1, 0.0)
    y = y + 0.05 * np.sin(2 * math.pi * 3.1 * F * t)
    assert float(bench.db(bench.transfer(t, x, y, F))) == pytest.approx(0.0, abs=0.02)


def test_sine_fit_rejects_short_and_garbled():
    t, y = tone_series(0.1, 0.0, periods=0.5)
    with pytest.raises(bench.ModelError):
        bench.sine_fit(t, y, F)
    t, y = tone_series(0.1, 0.0)
    y[10] = np.nan
    with pytest.raises(bench.ModelError):
        bench.sine_fit(t, y, F)
    with pytest.raises(bench.ModelError):
        bench.sine_fit(t[:5], y[:5], F)
    with pytest.raises(bench.ModelError):
        bench.transfer(t, np.zeros_like(t), y, F)


def test_db_of_zero_fails():
    assert float(bench.db(0.5)) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(bench.ModelError):
        bench.db(0.0)


# ------------------------------------------------------------------------------
# Worst error and peaking, in both orders
# ------------------------------------------------------------------------------
def test_worst_error_either_sign_and_order():
    assert bench.worst_error_db([0.1, -0.5], [0.0, 0.0]) == pytest.approx(0.5)
    assert bench.worst_error_db([-0.5, 0.1], [0.0, 0.0]) == pytest.approx(0.5)
    assert bench.worst_error_db([0.3, 0.0], [0.0, 0.1]) == pytest.approx(0.3)
    with pytest.raises(bench.ModelError):
        bench.worst_error_db([0.1], [0.0, 0.0])
    with pytest.raises(bench.ModelError):
        bench.worst_error_db([], [])


def test_peaking_takes_highest_gain():
    assert bench.peaking_db([-0.3, 0.2, 0.05]) == pytest.approx(0.2)
    assert bench.peaking_db([0.05, 0.2, -0.3]) == pytest.approx(0.2)
    assert bench.peaking_db([-3.0, -0.4]) == pytest.approx(-0.4)
    with pytest.raises(bench.ModelError):
        bench.peaking_db([])


# ------------------------------------------------------------------------------
# TIE, FJ and CCJ
# ------------------------------------------------------------------------------
def test_jitter_figures_of_equal_deviation_and_rate():
    # dF_PJ = F_JR gives a TIE of 1/(2 pi), 15.92 % of a bit
    f = 0.001 * bench.BIT_RATE
    fig = bench.jitter_figures(1 / (2 * math.pi), f)
    assert fig["fj_ppm"] == pytest.approx(1000.0)
    assert fig["ccj_per_rd2"] == pytest.approx(2 * math.pi * 1e-6)


def test_jitter_figures_at_the_tolerance_tone():
    fig = bench.jitter_figures(0.1, 473e3)
    assert fig["tie_ps"] == pytest.approx(8.3333, rel=1e-4)
    assert fig["fj_ppm"] == pytest.approx(2 * math.pi * 473e3 * 0.1 / 12e9 * 1e6)
    assert fig["ccj_per_rd2"] == pytest.approx((2 * math.pi * 473e3) ** 2 * 0.1 / 12e9**2)
    with pytest.raises(bench.ModelError):
        bench.jitter_figures(0.0, 473e3)


# ------------------------------------------------------------------------------
# S-curve slope
# ------------------------------------------------------------------------------
def scurve(slope, zero_vote=0.0, transitions=1000):
    points = {}
    for s in (0, 1, 2, 4, 8):
        for e in ({s, -s} if s else {0}):
            points[e] = ((zero_vote - slope * e) * transitions, transitions)
    return points


def test_scurve_slope_of_dithered_detector():
    slopes = bench.scurve_slopes(scurve(2 / 27))
    for s in (1, 2, 4, 8):
        assert slopes[s] == pytest.approx(2 / 27)


def test_scurve_slope_ignores_offset_and_keeps_sign():
    slopes = bench.scurve_slopes(scurve(0.05, zero_vote=0.02))
    assert slopes[4] == pytest.approx(0.05)
    rising = bench.scurve_slopes(scurve(-0.05))
    assert rising[1] == pytest.approx(-0.05)


def test_scurve_missing_point_or_empty_fails():
    points = scurve(0.05)
    del points[-8]
    with pytest.raises(bench.ModelError):
        bench.scurve_slopes(points)
    points = scurve(0.05)
    points[2] = (0, 0)
    with pytest.raises(bench.ModelError):
        bench.scurve_slopes(points)


# ------------------------------------------------------------------------------
# BER estimate
# ------------------------------------------------------------------------------
def test_ber_at_known_q():
    # Q = 7.0345 gives 1e-12
    margins = np.full(1000, 7.0345 * 3.0)
    assert bench.ber_estimate(margins, np.full(1000, 3.0)) == pytest.approx(-12.0, abs=0.01)


def test_ber_mean_over_bits():
    margins = np.concatenate([np.full(500, 5.0), np.full(500, 100.0)])
    expected = math.log10(0.5 * 0.5 * math.erfc(5 / math.sqrt(2)))
    assert bench.ber_estimate(margins, np.ones(1000)) == pytest.approx(expected, abs=1e-3)
    assert bench.ber_estimate(margins[::-1], np.ones(1000)) == pytest.approx(expected, abs=1e-3)


def test_ber_wrong_side_and_floor():
    assert bench.ber_estimate([-1.0], [1.0]) == pytest.approx(math.log10(0.8413), abs=1e-3)
    assert bench.ber_estimate([500.0, 600.0], [1.0, 1.0]) == -99.0


def test_ber_garbled_input_fails():
    with pytest.raises(bench.ModelError):
        bench.ber_estimate([10.0, 20.0], [1.0, 0.0])
    with pytest.raises(bench.ModelError):
        bench.ber_estimate([10.0, np.nan], [1.0, 1.0])
    with pytest.raises(bench.ModelError):
        bench.ber_estimate([10.0], [1.0, 1.0])
    with pytest.raises(bench.ModelError):
        bench.ber_estimate([], [])


# ------------------------------------------------------------------------------
# Tracking error
# ------------------------------------------------------------------------------
def test_tracking_peak_of_lagging_clock():
    t, tau = tone_series(0.2, 0.0)
    _, phase = tone_series(0.2, -0.5, offset=0.3)
    expected = 0.2 * abs(1 - np.exp(-0.5j))
    assert bench.tracking_peak(tau, phase) == pytest.approx(expected, rel=1e-3)
    assert bench.tracking_peak(phase, tau) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(bench.ModelError):
        bench.tracking_peak(tau, phase[:-1])


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------
def test_parse_figures_and_garbled_line():
    text = "model_eye_mv = 120.5\nmodel: note = text here\nmodel_words = 10\n"
    assert bench.parse_figures(text) == {"model_eye_mv": 120.5, "model_words": 10.0}
    with pytest.raises(bench.ModelError):
        bench.parse_figures("model_eye_mv = twelve\n")
    with pytest.raises(bench.ModelError):
        bench.parse_figures("model_eye_mv = nan\n")


def test_trace_of_wrong_shape_fails(tmp_path):
    bad = tmp_path / "trace.txt"
    bad.write_text("# header\n" + "1 2 3\n" * 20)
    with pytest.raises(bench.ModelError):
        bench.read_trace(bad)
    with pytest.raises(bench.ModelError):
        bench.read_trace(tmp_path / "missing.txt")


def test_tone_names_and_plan():
    assert bench.tone_name(4.73e3) == "model_tone_4p73k"
    assert bench.tone_name(473e3) == "model_tone_473k"
    words, stride = bench.tone_plan(4.73e3)
    assert words * bench.WORD * 4.73e3 >= bench.MEASURE_PERIODS
    assert words // stride <= 2 * bench.TRACE_POINTS


def test_missing_binary_fails(tmp_path):
    with pytest.raises(bench.ModelError):
        bench.run_model(tmp_path / "params.txt", tmp_path, "x", "train", binary=tmp_path / "none")


# ------------------------------------------------------------------------------
# Worst Q and the unfloored estimate
# ------------------------------------------------------------------------------
def test_q_worst_takes_the_ratio_in_either_order():
    assert bench.q_worst([10.0, 20.0], [1.0, 4.0]) == pytest.approx(5.0)
    assert bench.q_worst([20.0, 10.0], [4.0, 1.0]) == pytest.approx(5.0)
    assert bench.q_worst([30.0, -2.0], [3.0, 1.0]) == pytest.approx(-2.0)
    with pytest.raises(bench.ModelError):
        bench.q_worst([10.0], [0.0])


def test_verdict_reads_through_the_floor():
    # both sets print -99, yet one estimate lies 100 decades below the other
    far = bench.ber_log10(np.full(1000, 25.0), np.ones(1000))
    farther = bench.ber_log10(np.full(1000, 30.0), np.ones(1000))
    assert bench.ber_estimate(np.full(1000, 25.0), np.ones(1000)) == -99.0
    assert far == pytest.approx(math.log10(0.5 * math.erfc(25 / math.sqrt(2))), abs=1e-6)
    assert farther < far - 50


@pytest.mark.parametrize("q, errors, met", [
    (7.10, 0, True),
    (6.95, 0, False),
    (30.0, 1, False),
])
def test_tolerance_met_at_the_limit(q, errors, met):
    log10_ber = bench.ber_log10(np.full(1000, 3.0 * q), np.full(1000, 3.0))
    assert bench.tolerance_met(log10_ber, errors) is met


def test_tolerance_met_rejects_a_non_finite_estimate():
    with pytest.raises(bench.ModelError):
        bench.tolerance_met(float("nan"), 0)
    with pytest.raises(bench.ModelError):
        bench.tolerance_met(float("-inf"), 0)


# ------------------------------------------------------------------------------
# Margins file
# ------------------------------------------------------------------------------
def margins_file(path, rows):
    path.write_text("# margin_mv sigma_mv\n" + "".join(f"{m} {s}\n" for m, s in rows))
    return path


def test_margins_file_reads(tmp_path):
    rows = [(100.0 + i % 7, 3.0 + 0.001 * i) for i in range(1200)]
    margin, sigma = bench.read_margins(margins_file(tmp_path / "m.txt", rows))
    assert margin.size == 1200
    assert margin[3] == pytest.approx(103.0)
    assert sigma[-1] == pytest.approx(3.0 + 1.199)


@pytest.mark.parametrize("rows", [
    [(100.0, 3.0)] * 999,
    [(100.0, 3.0)] * 1199 + [(100.0, 0.0)],
    [(100.0, 3.0)] * 1199 + [(float("nan"), 3.0)],
    [(100.0, 3.0)] * 1199 + [(100.0, "x")],
    [],
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_margins_file_fails(tmp_path, rows):
    with pytest.raises(bench.ModelError):
        bench.read_margins(margins_file(tmp_path / "m.txt", rows))


def test_margins_file_of_three_columns_or_missing_fails(tmp_path):
    path = tmp_path / "m.txt"
    path.write_text("# margin_mv sigma_mv\n" + "100 3 1\n" * 1200)
    with pytest.raises(bench.ModelError):
        bench.read_margins(path)
    with pytest.raises(bench.ModelError):
        bench.read_margins(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Margin search
# ------------------------------------------------------------------------------
def below(crossing):
    return lambda amplitude: amplitude <= crossing


def amplitudes(search):
    return [round(a, 6) for a, _ in search["runs"]]


def test_search_of_a_known_crossing():
    search = bench.bisect_margin(below(0.537))
    assert amplitudes(search) == [0.2, 0.4, 0.8, 0.6, 0.5, 0.55, 0.525, 0.5375, 0.53125]
    assert search["margin_ui"] == pytest.approx(0.53125)
    assert search["fail_ui"] == pytest.approx(0.5375)
    assert not search["below_start"] and not search["at_ceiling"]


@pytest.mark.parametrize("crossing", [0.2, 0.2049, 0.27, 0.3999, 0.4, 0.83, 1.2, 1.599])
def test_search_lands_within_one_resolution_below_the_crossing(crossing):
    search = bench.bisect_margin(below(crossing))
    assert crossing - bench.JTOL_RESOLUTION_UI < search["margin_ui"] <= crossing
    assert crossing < search["fail_ui"] <= search["margin_ui"] + bench.JTOL_RESOLUTION_UI
    assert len(search["runs"]) <= bench.JTOL_PROBES


def test_search_that_never_fails_is_a_floor_at_the_ceiling():
    search = bench.bisect_margin(lambda amplitude: True)
    assert amplitudes(search) == [0.2, 0.4, 0.8, 1.6]
    assert search["at_ceiling"]
    fig, note = bench.margin_figures(search)
    assert fig["model_jtol_margin_ui"] == pytest.approx(1.6)
    assert fig["model_jtol_margin_at_ceiling"] == 1
    assert fig["model_jtol_margin_runs"] == 3
    assert "model_jtol_margin_fail_ui" not in fig
    assert "floor" in note


def test_search_failing_at_the_start_looks_below_it():
    search = bench.bisect_margin(below(0.13))
    assert amplitudes(search) == [0.2, 0.1, 0.15, 0.125, 0.1375, 0.13125]
    assert search["margin_ui"] == pytest.approx(0.125)
    fig, note = bench.margin_figures(search)
    assert fig["model_jtol_margin_below_start"] == 1
    assert fig["model_jtol_margin_at_ceiling"] == 0
    assert fig["model_jtol_margin_fail_ui"] == pytest.approx(0.13125)
    assert "below the start" in note


def test_search_that_never_passes_gives_zero():
    search = bench.bisect_margin(lambda amplitude: False)
    assert search["margin_ui"] == 0.0
    assert search["fail_ui"] == pytest.approx(0.00625)
    assert search["below_start"]


def test_search_bounded_by_its_run_count_and_arguments():
    with pytest.raises(bench.ModelError):
        bench.bisect_margin(below(0.537), probes=8)
    with pytest.raises(bench.ModelError):
        bench.bisect_margin(below(0.5), start=0.2, ceiling=0.1)
    with pytest.raises(bench.ModelError):
        bench.bisect_margin(below(0.5), resolution=0.0)


def test_margin_step_reuses_the_tolerance_run(monkeypatch, tmp_path, capsys):
    # The estimate crosses -12 at 0.45 UI, but runs from 0.42 UI carry an error.
    asked = []

    def probe(params, folder, amplitude, binary=None):
        asked.append(round(amplitude, 6))
        return -12.0 + 20.0 * (amplitude - 0.45), 9.0, 1 if amplitude >= 0.42 else 0

    monkeypatch.setattr(bench, "jtol_probe", probe)
    fig = {}
    bench.jtol_margin_step(tmp_path / "params.txt", tmp_path, fig, True)
    assert 0.2 not in asked
    assert asked[:2] == [0.4, 0.8]
    assert 0.41 < fig["model_jtol_margin_ui"] < 0.42
    assert fig["model_jtol_margin_runs"] == len(asked)
    assert fig["model_jtol_margin_cpu_s"] >= 0
    assert "tolerance margin" in capsys.readouterr().out

    asked.clear()
    fig = {}
    bench.jtol_margin_step(tmp_path / "params.txt", tmp_path, fig, False)
    assert asked[0] == 0.1
    assert fig["model_jtol_margin_below_start"] == 1
