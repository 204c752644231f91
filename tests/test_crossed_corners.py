# ==============================================================================
# test_crossed_corners.py -- crossings, report readers and verdicts
# ==============================================================================
import math
import resource
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossed_corners as cross  # noqa: E402
from rajolo import spice  # noqa: E402


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def locked():
    return {
        "ss": {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 100,
               "params": {"rscale": 1.15, "cscale": 1.15, "cwire": 0.15e-15}},
        "ff": {"name": "ff", "process": "ff", "vdd": 0.735, "temp": 0,
               "params": {"rscale": 0.85, "cscale": 0.85, "cwire": 0.15e-15}},
    }


def test_crossings_take_their_base_and_overrides():
    table = cross.corner_table(locked())
    cold = table["ss_cold"]
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 0.665, 0)
    assert cold["params"]["rscale"] == 1.15
    hot = table["ff_hot_low"]
    assert (hot["process"], hot["vdd"], hot["temp"]) == ("ff", 0.665, 100)
    assert hot["params"]["cscale"] == 0.85
    low = table["ss_rc_low"]
    assert (low["process"], low["temp"], low["params"]["rscale"], low["params"]["cscale"]) == \
        ("ss", 100, 0.85, 0.85)
    high = table["ff_rc_high"]
    assert (high["process"], high["vdd"], high["params"]["rscale"], high["params"]["cscale"]) == \
        ("ff", 0.735, 1.15, 1.15)


def test_crossings_leave_the_locked_corners_alone():
    base = locked()
    table = cross.corner_table(base)
    assert table["ss"] == base["ss"] and table["ff"] == base["ff"]
    assert base["ss"]["temp"] == 100 and base["ff"]["params"]["rscale"] == 0.85


def test_crossing_on_a_missing_corner_or_parameter_fails():
    with pytest.raises(cross.CrossError):
        cross.corner_table({"ss": locked()["ss"]})
    broken = locked()
    del broken["ss"]["params"]["rscale"]
    with pytest.raises(cross.CrossError):
        cross.corner_table(broken)


def test_installed_header_carries_the_crossing(monkeypatch):
    monkeypatch.setattr(spice, "corners", spice.corners)
    cross.install()
    text = spice.header("ss_cold")
    assert "7nm_SS.pm" in text and ".temp 0\n" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.15" in text
    text = spice.header("ff_hot_low")
    assert "7nm_FF.pm" in text and ".temp 100\n" in text and ".param vdd=0.665" in text
    assert ".param rscale=0.85" in text
    assert ".temp 100\n" in spice.header("ss") and ".param vdd=0.735" in spice.header("ff")
    with pytest.raises(KeyError):
        spice.header("nokit")


# ------------------------------------------------------------------------------
# Slicer report
# ------------------------------------------------------------------------------
SLICER = """\
ss_cold  timing cm 0.5  sa_fb_rise_ps 25.89  sa_fb_fall_ps 26.5  sa_reset_ps 13.12
ss_cold  memory         sa_thr_after_one_mv 0.004883  sa_memory_mv 0
ss_cold  trim cm 0.5    lsb_zero_mv 1.706  range_pos_mv 332.1  range_neg_mv -301.4  monotonic 1
ss_cold                 -127:-301.40  -1:-1.71  0:0.00  1:1.71  127:332.12
ff  trim cm 0.5    lsb_zero_mv 9.9  range_pos_mv 1  range_neg_mv -1  monotonic 0
"""


def test_slicer_report_is_read_by_label():
    found = cross.slicer_figures(SLICER, "ss_cold")
    assert found["timing_cm_0p5_sa_fb_rise_ps"] == pytest.approx(25.89)
    assert found["timing_cm_0p5_sa_fb_fall_ps"] == pytest.approx(26.5)
    assert found["trim_cm_0p5_range_pos_mv"] == pytest.approx(332.1)
    assert found["trim_cm_0p5_range_neg_mv"] == pytest.approx(-301.4)
    assert found["memory_sa_memory_mv"] == 0
    assert found["trim_cm_0p5_lsb_zero_mv"] == pytest.approx(1.706)


def test_slicer_trim_range_sign_is_judged():
    found = cross.slicer_figures(SLICER, "ss_cold")
    assert cross.judge("max", -250.0, found["trim_cm_0p5_range_neg_mv"]) == "pass"
    assert cross.judge("max", -250.0, -found["trim_cm_0p5_range_neg_mv"]) == "MISS"
    assert cross.judge("max", -250.0, found["trim_cm_0p5_range_neg_mv"] / 2) == "MISS"


@pytest.mark.parametrize("text", [
    "",
    SLICER.replace("sa_memory_mv 0", "sa_memory_mv"),
    SLICER.replace("332.1", "3x2.1"),
    SLICER.replace("1:1.71", "1-1.71"),
    "\n".join(SLICER.splitlines()[:3]),
    "\n".join(SLICER.splitlines()[3:4]),
])
def test_slicer_report_garbled_or_cut_fails(text):
    with pytest.raises(cross.CrossError):
        cross.slicer_figures(text, "ss_cold")


# ------------------------------------------------------------------------------
# Deserialiser report
# ------------------------------------------------------------------------------
DESER_HEAD = "corner case     words errors upd_min_ps upd_max_ps logic_lag_ps power_uW clk_pin_fF\n"


def deser_text(errors=(0, 0, 0, 0, 0), words=(5, 5, 5, 5, 5), late=(40.0, 41.0, 52.5, 40.0, 40.0)):
    lines = [DESER_HEAD]
    for case, e, w, u in zip(cross.DESER_CASES, errors, words, late):
        lines.append(f"ff_hot_low {case:8} {w:5d} {e:6d} {12.0:10.1f} {u:10.1f} {30.0:12.1f} "
                     f"{80.0:9.1f} {1.2:8.2f}\n")
        if case == "nominal":
            lines.append("       reset: clk_word/clk_logic max 0.001 V\n")
    return "".join(lines)


def test_deser_report_sums_errors_and_picks_worsts():
    found = cross.deser_figures(deser_text(errors=(0, 2, 0, 1, 0), words=(6, 5, 6, 6, 6)), "ff_hot_low")
    assert found["deser_errors"] == 3
    assert found["deser_words_min"] == 5
    assert found["deser_upd_max_ps"] == pytest.approx(52.5)
    found = cross.deser_figures(deser_text(late=(52.5, 40.0, 41.0, 40.0, 40.0)), "ff_hot_low")
    assert found["deser_upd_max_ps"] == pytest.approx(52.5)
    assert found["deser_errors"] == 0


def test_deser_report_with_a_missing_case_or_field_fails():
    text = deser_text()
    with pytest.raises(cross.CrossError):
        cross.deser_figures("".join(l for l in text.splitlines(True) if "x_late" not in l), "ff_hot_low")
    with pytest.raises(cross.CrossError):
        cross.deser_figures(text.replace(" 1.20\n", "\n", 1), "ff_hot_low")
    with pytest.raises(cross.CrossError):
        cross.deser_figures(text.replace("   80.0", "   8o.0", 1), "ff_hot_low")
    with pytest.raises(cross.CrossError):
        cross.deser_figures(text, "ss_cold")


# ------------------------------------------------------------------------------
# Front-end results
# ------------------------------------------------------------------------------
def frontend_results(peaks=(0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)):
    codes = [{"code": k,
              "stage1": {"dc": 0.9, "g6": 1.2, "peaking_db": p, "f_peak_ghz": 9.0, "bw_ghz": 20.0},
              "cascade": {"dc": 0.8 - 0.01 * k, "g6": 1.3, "peaking_db": p, "f_peak_ghz": 9.0,
                          "bw_ghz": 18.0},
              "stage2_g6": 1.0 + 0.1 * k} for k, p in enumerate(peaks)]
    return {"ss_cold": {
        "ac": {"codes": codes},
        "cal": {"pad_mvppd": 480.0, "resid_peak_mv": 0.06, "resid_mean_mv": 0.01,
                "resid_dc_mv": 0.0, "normal_mvppd": 300.0},
        "supply": {"vct": 0.5, "cm_out1": 0.55, "cm_out2": 0.53, "p_stage1_mw": 0.4,
                   "p_stage2_mw": 0.3, "i_pd1_ua": 0.01, "i_pd2_ua": 0.02}}}


def test_frontend_results_give_worsts_and_power():
    found = cross.frontend_figures(frontend_results(), "ss_cold")
    assert found["fe_stage1_peaking_max_db"] == pytest.approx(4.0)
    assert found["fe_stage1_peaking_min_db"] == pytest.approx(0.5)
    assert found["fe_power_mw"] == pytest.approx(0.7)
    assert found["fe_cascade_dc_gain"] == pytest.approx(0.8)
    assert found["fe_stage2_g6_max"] == pytest.approx(1.7)
    found = cross.frontend_figures(frontend_results(peaks=(4.0, 3.5, 3, 2.5, 2, 1.5, 1, 0.5)), "ss_cold")
    assert found["fe_stage1_peaking_max_db"] == pytest.approx(4.0)
    assert found["fe_stage1_peaking_min_db"] == pytest.approx(0.5)


def test_frontend_results_garbled_fail():
    results = frontend_results()
    del results["ss_cold"]["cal"]["resid_peak_mv"]
    with pytest.raises(cross.CrossError):
        cross.frontend_figures(results, "ss_cold")
    results = frontend_results()
    results["ss_cold"]["ac"]["codes"].pop()
    with pytest.raises(cross.CrossError):
        cross.frontend_figures(results, "ss_cold")
    results = frontend_results()
    results["ss_cold"]["supply"]["vct"] = float("nan")
    with pytest.raises(cross.CrossError):
        cross.frontend_figures(results, "ss_cold")
    with pytest.raises(cross.CrossError):
        cross.frontend_figures(frontend_results(), "ss_rc_low")


# ------------------------------------------------------------------------------
# Clock worsts
# ------------------------------------------------------------------------------
def test_clock_spacing_worsts_in_both_orders():
    for values in ((82.0, 84.5, 83.0), (84.5, 83.0, 82.0)):
        found = {f"pi_code{c}_sp_spacing_ps": v for c, v in zip((0, 16, 64), values)}
        found.update({f"pi_code{c}_dp_spacing_ps": v - 1 for c, v in zip((0, 16, 64), values)})
        found.update({"pi_op_cases": 12, "pi_op_clean": 11})
        found = cross.clock_worsts(found)
        assert (found["pi_sp_spacing_min_ps"], found["pi_sp_spacing_max_ps"]) == (82.0, 84.5)
        assert (found["pi_dp_spacing_min_ps"], found["pi_dp_spacing_max_ps"]) == (81.0, 83.5)
        assert found["pi_op_failed"] == 1


def test_clock_with_no_operating_point_figures_is_missing():
    found = cross.clock_worsts({"pi_code0_sp_spacing_ps": 83.0})
    assert cross.judge("max", 0.0, found["pi_op_failed"]) == "MISSING"


# ------------------------------------------------------------------------------
# Verdicts and exit status
# ------------------------------------------------------------------------------
def test_judge_bounds():
    assert cross.judge("min", 70.0, 70.0) == "pass"
    assert cross.judge("min", 70.0, 56.0) == "MISS"
    assert cross.judge("max", 70.0, 37.4) == "pass"
    assert cross.judge("max", 70.0, 74.8) == "MISS"
    assert cross.judge("report", None, 1.0) == "report"
    assert cross.judge("max", 70.0, None) == "MISSING"
    assert cross.judge("report", None, math.nan) == "MISSING"


def entry(figures, error=None):
    return {"figures": figures, "error": error, "cpu_s": 1.0, "exit": 0}


CHECKS = [("r8", "dfe_loop_ps", "max", 70.0, "R8"), ("r8", "bench_exit", "max", 0.0, "own")]


def test_verdicts_per_corner_and_status():
    results = {("r8", "ss_cold"): entry({"dfe_loop_ps": 37.4, "bench_exit": 0}),
               ("r8", "ff_hot_low"): entry({"dfe_loop_ps": 74.8, "bench_exit": 1})}
    rows = cross.verdicts(results, CHECKS)
    assert rows[0]["cells"]["ss_cold"] == (37.4, "pass")
    assert rows[0]["cells"]["ff_hot_low"] == (74.8, "MISS")
    assert cross.status(results, rows) == 3
    results[("r8", "ff_hot_low")] = entry({"dfe_loop_ps": 37.4, "bench_exit": 0})
    assert cross.status(results, cross.verdicts(results, CHECKS)) == 0
    results[("r8", "ff_hot_low")] = entry({"bench_exit": 0})
    assert cross.status(results, cross.verdicts(results, CHECKS)) == 1
    results[("r8", "ff_hot_low")] = entry({}, error="ngspice exited with 1")
    assert cross.status(results, cross.verdicts(results, CHECKS)) == 1


def test_a_bench_that_cannot_run_is_an_error(tmp_path):
    usage = resource.getrusage(resource.RUSAGE_SELF)
    (tmp_path / "bench.log").write_text("Traceback (most recent call last):\n")
    assert cross.collect("r8", "ss_cold", 1, usage, tmp_path)["error"]
    (tmp_path / "bench.log").write_text("dfe_loop_ps = 37.4\n")
    assert cross.collect("r8", "ss_cold", 2, usage, tmp_path)["error"]
    assert cross.collect("r8", "ss_cold", -9, usage, tmp_path)["error"]
    found = cross.collect("r8", "ss_cold", 1, usage, tmp_path)
    assert found["error"] is None and found["figures"]["bench_exit"] == 1
    (tmp_path / "bench.log").write_text("dfe_loop_ps = nan\n")
    assert cross.collect("r8", "ss_cold", 0, usage, tmp_path)["error"]
    assert cross.collect("frontend", "ss_cold", 0, usage, tmp_path)["error"]


def test_slow_corner_budget_is_judged_only_on_its_own_base():
    checks = [("summer", "pulse_isi_mv", "max", 30.0, "budget ISI", ("ss",))]
    results = {("summer", "ss_cold"): entry({"pulse_isi_mv": 34.1}),
               ("summer", "ff_rc_high"): entry({"pulse_isi_mv": 41.0}),
               ("summer", "ss"): entry({"pulse_isi_mv": 22.0})}
    cells = cross.verdicts(results, checks)[0]["cells"]
    assert cells["ss_cold"][1] == "MISS"
    assert cells["ff_rc_high"][1] == "report"
    assert cells["ss"][1] == "pass"
    results[("summer", "ff_rc_high")] = entry({})
    assert cross.verdicts(results, checks)[0]["cells"]["ff_rc_high"][1] == "MISSING"


def test_earlier_reports_merge_and_garbled_ones_fail(tmp_path):
    import json
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    (first / "results.json").write_text(json.dumps(
        {"r8@ss_cold": entry({"dfe_loop_ps": 37.4, "bench_exit": 0})}))
    (second / "results.json").write_text(json.dumps(
        {"r8@ss": entry({"dfe_loop_ps": 36.0, "bench_exit": 0})}))
    results = cross.read_reports([first, second])
    assert list(results) == [("r8", "ss_cold"), ("r8", "ss")]
    assert results[("r8", "ss")]["figures"]["dfe_loop_ps"] == 36.0
    (second / "results.json").write_text(json.dumps({"r8": entry({})}))
    with pytest.raises(cross.CrossError):
        cross.read_reports([first, second])
    (second / "results.json").write_text(json.dumps({"lane@ss": entry({})}))
    with pytest.raises(cross.CrossError):
        cross.read_reports([first, second])
    (second / "results.json").write_text("{")
    with pytest.raises(cross.CrossError):
        cross.read_reports([first, second])
    with pytest.raises(cross.CrossError):
        cross.read_reports([tmp_path / "none"])


def test_corners_print_crossings_first_in_their_own_order():
    results = {("r8", c): entry({}) for c in ("ff", "ss_rc_low", "ss", "ss_cold")}
    assert cross.results_order(results) == ["ss_cold", "ss_rc_low", "ss", "ff"]
