# ==============================================================================
# test_logic_bench.py -- parsing and judging of the logic bench
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError, Result  # noqa: E402

HEADER = "# " + " ".join(logic.TRACE_COLUMNS) + "\n"
FATAL = ("[49175] %Fatal: model_top.sv:605: Assertion failed in model_top.train: model: training ended "
         "with status 2 in state 9 after 24585 words, 1 expected\n"
         "%Error: model/model_top.sv:605: Verilog $stop\nAborting...\n")


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------
def test_figures_are_read_and_verilator_lines_passed_over():
    text = ("model_train_status = 1\nmodel_h1_residual_mv = -2.25\nmodel_x = 3e-12\n"
            "- model/model_top.sv:916: Verilog $finish\n\n")
    assert logic.parse_figures(text) == {"model_train_status": 1.0, "model_h1_residual_mv": -2.25,
                                         "model_x": 3e-12}


@pytest.mark.parametrize("text", [
    "model_train_status = 1\nsomething odd\n",
    "model_train_status = one\n",
    "model_train_status = nan\n",
    "model_a = 1\nmodel_a = 2\n",
    "model_a = 1.0.0\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        logic.parse_figures(text)


def test_fatal_report_is_split_from_the_figures():
    text, message = logic.split_fatal("model_train_status = 2\n" + FATAL)
    assert logic.parse_figures(text) == {"model_train_status": 2.0}
    assert logic.TRAINING_END.search(message).groups() == ("2", "9", "24585", "1")
    assert logic.split_fatal("model_a = 1\n")[1] is None


def write_trace(path, rows, header=HEADER):
    path.write_text(header + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def row(word, state, pi_d=0, tap=0, e=(0, 0), d=(0, 0), x=(0, 0)):
    return [word, word * 6.7e-10, state, 0, pi_d, (pi_d + 32) % 128, tap, d[0], d[1], e[0], e[1], x[0], x[1], 0, 0]


def test_trace_is_read(tmp_path):
    rows = logic.parse_trace(write_trace(tmp_path / "t.txt", [row(0, 0), row(1, 1, pi_d=8)]))
    assert rows.shape == (2, 15)
    assert rows[1, logic.COL["pi_d"]] == 8


@pytest.mark.parametrize("header,rows", [
    ("# word state\n", [row(0, 0)]),
    (HEADER, []),
    (HEADER, [row(0, 0)[:-1]]),
    (HEADER, [row(0, 0)[:-1] + ["x"]]),
])
def test_garbled_or_empty_trace_fails(tmp_path, header, rows):
    with pytest.raises(BenchError):
        logic.parse_trace(write_trace(tmp_path / "t.txt", rows, header))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.parse_trace(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Model runs through a stand-in binary
# ------------------------------------------------------------------------------
def stand_in(tmp_path, body):
    path = tmp_path / "Vmodel_top"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


def test_model_run_reads_figures(tmp_path):
    model = logic.Model(stand_in(tmp_path, "echo 'model_train_status = 1'\necho '- done'\n"), tmp_path / "runs")
    run = model.run("one", tmp_path / "p.txt", "train")
    assert run["model_train_status"] == 1
    assert run.stopped is None
    with pytest.raises(BenchError):
        run["model_train_tap"]


@pytest.mark.parametrize("body", [
    "echo 'model_train_status = 1'\necho 'Segmentation fault'\n",
    "echo 'model_a = 1'\nexit 1\n",
    "echo '%Error: model/model_top.sv:12: Verilog $stop'\nexit 1\n",
    "echo 'model_a = 1'\necho 'oops' 1>&2\n",
])
def test_model_crash_or_garbled_output_fails(tmp_path, body):
    model = logic.Model(stand_in(tmp_path, body), tmp_path / "runs")
    with pytest.raises(BenchError):
        model.run("one", tmp_path / "p.txt", "train")


def test_training_that_ends_off_its_status_is_a_verdict(tmp_path):
    script = "cat <<'EOF'\nmodel_train_status = 2\n" + FATAL + "EOF\nexit 1\n"
    model = logic.Model(stand_in(tmp_path, script), tmp_path / "runs")
    run = model.run("one", tmp_path / "p.txt", "train")
    assert run["model_train_status"] == 2
    assert "status 2" in run.stopped


ASSERTION_STOP = ("model_a = 1\n"
                  "[90018] %Error: cdr_loop.sv:309: Assertion failed in model_top.u_logic.timing.coast_on_integral: "
                  "coasting loop moved off its held integral\n"
                  "%Error: rtl/cdr_loop.sv:309: Verilog $stop\nAborting...\n")


def test_run_stopped_by_a_logic_assertion_is_a_failed_case(tmp_path):
    script = "cat <<'EOF'\n" + ASSERTION_STOP + "EOF\nexit 1\n"
    model = logic.Model(stand_in(tmp_path, script), tmp_path / "runs")
    with pytest.raises(logic.LogicStopped, match="coast_on_integral: coasting loop moved"):
        model.run("one", tmp_path / "p.txt", "train")
    stopped = logic.guarded("idle_300ppm", "T6", lambda: model.run("one", tmp_path / "p.txt", "train"))
    crashed = logic.guarded("b", "-", lambda: logic.Model(stand_in(tmp_path, "exit 1\n"), tmp_path / "r2")
                            .run("one", tmp_path / "p.txt", "train"))
    assert not stopped.passed and not stopped.error
    assert crashed.error
    text, code = logic.report([Result("a", "R3", True), stopped], 0, 1.0)
    assert text.splitlines()[0] == "failures = 1" and " FAIL " in text and code == 0
    text, code = logic.report([stopped, crashed], 0, 1.0)
    assert text.splitlines()[0] == "failures = 2" and code == 2


def test_assertion_reports_are_read_with_and_without_a_time_stamp():
    lines = ("%Error: rx_seq.sv:12: Assertion failed in TOP.model_top.u_logic.seq.one_state\n"
             "[5] %Error: cdr_loop.sv:9: Assertion failed in model_top.u_logic.timing.two: off by one\n"
             "%Error: rtl/cdr_loop.sv:309: Verilog $stop\n")
    assert logic.failed_assertions(lines) == ["one_state", "two: off by one"]
    assert logic.failed_assertions("model_a = 1\n%Error: model/model_top.sv:12: Verilog $stop\n") == []


def test_missing_model_binary_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.Model(tmp_path / "Vmodel_top", tmp_path)


def test_run_without_its_trace_fails(tmp_path):
    model = logic.Model(stand_in(tmp_path, "echo 'model_a = 1'\n"), tmp_path / "runs")
    with pytest.raises(BenchError):
        model.run("one", tmp_path / "p.txt", "train", trace_every=1)


# ------------------------------------------------------------------------------
# Register schedule and logic constants
# ------------------------------------------------------------------------------
def test_schedule_spaces_reads_from_writes(tmp_path):
    s = logic.Schedule({"CONTROL": 0, "STATUS": 32})
    s.write("CONTROL", 0x1FFFF).read("STATUS", "status").write("CONTROL", 1)
    assert s.writes == [(4, 0, 0xFFFF), (4 + logic.WRITE_WORDS + logic.READ_WORDS, 0, 1)]
    assert s.reads == [(4 + logic.WRITE_WORDS, 32, "status")]
    args = s.files(tmp_path)
    assert (tmp_path / "writes.txt").read_text().splitlines()[0] == "4 0 65535"
    assert len(args) == 2
    with pytest.raises(BenchError):
        s.at(5)


def test_logic_constants_from_the_package():
    found = logic.logic_constants()
    assert found["addr"]["STATUS"] == 0x20
    assert found["state"]["MISSION"] == 6
    assert found["status"]["CAL_RANGE"] == 2
    assert set(logic.MASKS) <= set(found["addr"])


def test_package_without_a_status_fails(tmp_path):
    text = logic.RX_PKG.read_text().replace("STATUS_WAKE_TIMEOUT", "STATUS_OTHER")
    (tmp_path / "rx_pkg.sv").write_text(text)
    with pytest.raises(BenchError):
        logic.logic_constants(tmp_path / "rx_pkg.sv")


def test_trim_word_is_sign_and_magnitude():
    assert logic.trim_word(0) == 0x00
    assert logic.trim_word(127) == 0x7F
    assert logic.trim_word(-127) == 0xFF
    assert logic.trim_word(-5) == 0x85


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def test_state_order_and_training_checks():
    assert logic.state_order([0, 0, 1, 1, 2, 3, 3, 4, 5, 6]) == [0, 1, 2, 3, 4, 5, 6]

    class Stub:
        state = {"RESET": 0, "CALIBRATE": 1, "LOCK": 2, "ADAPT": 3, "CENTRE": 4, "CHECK": 5, "MISSION": 6}

    good = [row(0, 0)] + [row(i, 1) for i in range(1, 10)] + [row(i, 2, e=(4, 5)) for i in range(10, 30)]
    good += [row(i, 3, tap=i % 7, e=(i, i)) for i in range(30, 50)] + [row(i, s, tap=6, e=(9, 9))
                                                                      for s in (4, 5, 6) for i in range(50, 60)]
    checks = logic.training_checks(Stub, np.array(good, dtype=float))
    assert checks["order_ok"] and checks["tap_zero_to_lock"] and checks["levels_held_in_lock"]
    assert checks["tap_held_after_adapt"]

    # equalisation ahead of timing lock, the S2 failing order
    early = [row(0, 0)] + [row(i, 1) for i in range(1, 10)] + [row(i, 3, tap=3) for i in range(10, 30)]
    early += [row(i, 2, tap=3) for i in range(30, 50)] + [row(i, 4, tap=3) for i in range(50, 60)]
    checks = logic.training_checks(Stub, np.array(early, dtype=float))
    assert not checks["order_ok"]
    assert not checks["tap_zero_to_lock"]


def test_excursion_in_both_directions():
    assert logic.excursion([0, -1, -2, -3, -5, -4], -3) == 2
    assert logic.excursion([0, 1, 2, 3, 5, 4], 3) == 2
    assert logic.excursion([0, 1, 2, 3], 3) == 0
    assert logic.excursion([0, -1, -2], -3) == 0


def test_phase_share_drops_rare_codes():
    codes = [27] * 60 + [28] * 35 + [29] * 5
    assert logic.phase_share(codes) == [(27, pytest.approx(60 / 95)), (28, pytest.approx(35 / 95))]
    assert logic.phase_share([127, 0, 0]) == [(0, pytest.approx(2 / 3)), (127, pytest.approx(1 / 3))]


def test_median_window_plain_and_weighted():
    assert logic.median_window([0.3, 0.1, 0.2, 0.4]) == (pytest.approx(0.2), pytest.approx(0.3))
    assert logic.median_window([0.3, 0.1, 0.2]) == (pytest.approx(0.2), pytest.approx(0.2))
    # a heavier phase pulls the window toward its own levels, in either order
    assert logic.median_window([0.1, 0.2, 0.3, 0.4], [3, 1, 1, 1]) == (pytest.approx(0.1), pytest.approx(0.2))
    assert logic.median_window([0.1, 0.2, 0.3, 0.4], [1, 1, 1, 3]) == (pytest.approx(0.3), pytest.approx(0.4))


def test_optimal_codes_carry_the_slicer_offset():
    codes = np.arange(-127, 128)
    records = {"trim_code": codes, "trim_data_v": 2e-3 * codes}
    assert list(logic.optimal_codes(records, 0.0, 0.0995, 0.1045)) == [50, 51, 52]
    # a slicer that decides high needs less trim, one that decides low needs more
    assert list(logic.optimal_codes(records, 0.010, 0.0995, 0.1045)) == [45, 46, 47]
    assert list(logic.optimal_codes(records, -0.010, 0.0995, 0.1045)) == [55, 56, 57]
    assert list(logic.optimal_codes(records, 0.0, 0.1011, 0.1012)) == [51]


def test_tap_optimum_takes_the_worse_parity():
    table = np.arange(32) * 2.5e-3
    assert logic.tap_optimum(0.0201, 0.0201, table) == 8
    # unequal parities, both orders
    assert logic.tap_optimum(0.020, 0.030, table) == 10
    assert logic.tap_optimum(0.030, 0.020, table) == 10
    assert logic.tap_optimum(-0.010, -0.010, table) == 0


def records_for(h0=0.10, h1=0.02, pre=0.0, gain=2.0, tap_mv=2.0, steered=1.0):
    """Flat-topped cursors 80 ps wide on a 1 ps grid, a linear summer of gain 2
    clipping at 0.8 V."""
    pulse = np.zeros(800)
    pulse[60:140] = pre
    pulse[140:220] = h0
    pulse[220:300] = h1
    dc_in = np.linspace(-0.4, 0.4, 81)
    taps = tap_mv * 1e-3 * np.arange(32)
    return {"ui": np.array([80e-12]), "pulse_t0": np.array([1e-9]), "pulse_dt": np.array([1e-12]),
            "pulse_out": pulse, "summer_dc_in": dc_in, "summer_dc_out": gain * dc_in,
            "h1_balanced": taps, "h1_steered": steered * taps}


def test_summer_levels_known_answer():
    records = records_for()
    levels, bits = logic.summer_levels(records, 1e-9 + 180e-12, tap=0)
    symbols = 2 * bits - 1
    assert np.allclose(levels, 0.10 * symbols + 0.02 * np.roll(symbols, 1), atol=1e-9)


def test_summer_levels_tap_cancels_the_first_post_cursor():
    records = records_for()
    levels, bits = logic.summer_levels(records, 1e-9 + 180e-12, tap=10)
    symbols = 2 * bits - 1
    assert np.allclose(levels, 0.10 * symbols, atol=1e-9)
    eye = logic.eye_of(levels, bits)
    assert eye["eye"] == pytest.approx(0.2)
    assert logic.median_window(levels[bits == 1]) == (pytest.approx(0.1), pytest.approx(0.1))


def test_summer_levels_steered_tap_on_ones_after_a_zero():
    # a one after a zero has the tap pull the output that the main pair holds
    # low, so it gets the steered h1 in proportion to main/clip
    records = records_for(steered=0.5)
    levels, bits = logic.summer_levels(records, 1e-9 + 180e-12, tap=10)
    symbols = 2 * bits - 1
    before = np.roll(symbols, 1)
    main = 0.10 * symbols + 0.02 * before
    share = np.clip(-before * main / 0.8, 0, 1)
    assert np.allclose(levels, main - before * 0.02 * (1 - 0.5 * share), atol=1e-9)
    assert np.any(share > 0)


def test_summer_levels_clip():
    records = records_for(h1=0.06)
    records["summer_dc_out"] = np.clip(records["summer_dc_out"], -0.15, 0.15)
    levels, bits = logic.summer_levels(records, 1e-9 + 180e-12, tap=0)
    assert levels.max() == pytest.approx(0.15)
    assert levels.min() == pytest.approx(-0.15)
    assert np.sort(levels[bits == 1])[0] == pytest.approx(0.04)


def test_summer_levels_pre_cursor_comes_from_the_next_bit():
    records = records_for(h1=0.0, pre=0.03)
    levels, bits = logic.summer_levels(records, 1e-9 + 180e-12, tap=0)
    symbols = 2 * bits - 1
    assert np.allclose(levels, 0.10 * symbols + 0.03 * np.roll(symbols, -1), atol=1e-9)


def test_eye_of_known_answer():
    levels = np.array([0.30, 0.10, 0.20, 0.40, -0.2, -0.3])
    bits = np.array([1, 1, 1, 1, 0, 0])
    eye = logic.eye_of(levels, bits)
    assert eye["eye"] == pytest.approx(0.30)
    assert eye["ones"] == 4 and eye["ones_sum"] == pytest.approx(1.0)


def test_trim_table_reading():
    records = {"trim_code": np.array([-127, 0, 64, 127]), "trim_data_v": np.array([-0.5, 0.0, 0.16, 0.5]),
               "trim_edge_v": np.array([-0.6, 0.0, 0.2, 0.6])}
    assert logic.trim_level(records, 32) == pytest.approx(0.08)
    assert logic.trim_level(records, 32, edge=True) == pytest.approx(0.10)
    assert logic.trim_lsb(records, 64) == pytest.approx(0.34 / 63)


# ------------------------------------------------------------------------------
# Kick gain in the rebuild
# ------------------------------------------------------------------------------
def test_kick_gain_is_read_and_a_missing_or_bad_record_fails():
    assert logic.kick_gain({"slicer_kick_gain": np.array([0.81])}) == pytest.approx(0.81)
    for bad in ({}, {"slicer_kick_gain": np.array([0.81, 0.81])}, {"slicer_kick_gain": np.array([1.6])},
                {"slicer_kick_gain": np.array([0.0])}):
        with pytest.raises(BenchError):
            logic.kick_gain(bad)


class StubModel:
    """Prints the eye figures of a model whose kick gain is `printed`."""

    def __init__(self, records, printed, skew=(0.0, 0.0)):
        self.records, self.printed, self.skew = records, printed, skew

    def run(self, name, params, mode, args=()):
        rel = 1e-9 + 180e-12
        levels, bits = logic.summer_levels(self.records, rel, 0)
        eye = logic.eye_of(levels, bits)
        figures = {"model_eye_ahead_mv": 1e3 * eye["eye"],
                   "model_eye_ones_mean_mv": 1e3 * self.printed * eye["ones_sum"] / eye["ones"]}
        for side, skew in zip(("even", "odd"), self.skew):
            figures[f"model_eye_{side}_mv"] = 1e3 * self.printed * eye["eye"] + skew
            figures[f"model_eye_sample_{side}_ps"] = 40.0
            figures[f"model_eye_h1_channel_{side}_mv"] = 20.0
        return logic.Run(figures)


def test_rebuilt_eye_takes_the_kick_gain_of_the_records():
    records = dict(records_for(), slicer_kick_gain=np.array([0.8]))
    parity = logic.held_eye(StubModel(records, 0.8), records, None, "eye", 20, 0)
    # levels stay ahead of the kick: ones at 0.10 +- 0.02
    assert parity["even"]["eye"] == pytest.approx(0.16)
    assert set(np.round(parity["odd"]["ones_levels"], 6)) == {0.08, 0.12}
    with pytest.raises(BenchError):
        logic.held_eye(StubModel(records, 1.0), records, None, "eye", 20, 0)
    with pytest.raises(BenchError):
        logic.held_eye(StubModel(records, 0.8), records_for(), None, "eye", 20, 0)


@pytest.mark.parametrize("skew", [(0.2, 0.0), (0.0, 0.2)])
def test_rebuilt_eye_off_on_either_side_fails(skew):
    records = dict(records_for(), slicer_kick_gain=np.array([0.8]))
    with pytest.raises(BenchError):
        logic.held_eye(StubModel(records, 0.8, skew), records, None, "eye", 20, 0)


def test_lag_free_set_changes_only_the_trim_lag(tmp_path):
    source = tmp_path / "params_tt.txt"
    source.write_text("# generated\nui 1 8.3333e-11\ntrim_tau 1 5e-09\nslicer_noise 1 0.001\n")
    out = logic.lag_free(source, tmp_path / "v3").read_text().splitlines()
    assert out == ["# generated", "ui 1 8.3333e-11", "trim_tau 1 1e-12", "slicer_noise 1 0.001"]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def test_planted_failing_case_is_counted():
    results = [Result("a", "R3", True, {"tap": 9}), Result("b", "R3", False, {"tap": 2})]
    text, code = logic.report(results, 0, 1.5)
    lines = text.splitlines()
    assert lines[0] == "failures = 1"
    assert lines[1] == "listed_misses = 0"
    assert "FAIL" in lines[3] and "tap=2" in lines[3]
    assert "reset_unknown_outputs = 0" in lines
    assert lines[-1] == "logic_cpu_s = 1.50"
    assert code == 0


def test_clean_report_and_errors():
    text, code = logic.report([Result("a", "R3", True)], 0, 1.0)
    assert text.splitlines()[0] == "failures = 0" and code == 0
    text, code = logic.report([Result("a", "R3", True), Result("b", "-", False, error=True)], 0, 1.0)
    assert text.splitlines()[0] == "failures = 1" and code == 2
    text, code = logic.report([Result("a", "R3", True)], None, 1.0)
    assert code == 2 and "reset_unknown_outputs" not in text


LISTED = {"v3_one_word_dwell": "measures the pipeline"}


def test_listed_miss_is_printed_and_not_counted():
    results = [Result("a", "R3", True), Result("v3_one_word_dwell", "V3", False, {"overshoot_codes": 2})]
    text, code = logic.report(results, 0, 1.0, LISTED)
    lines = text.splitlines()
    assert lines[:3] == ["failures = 0", "listed_misses = 1", "listed miss v3_one_word_dwell: measures the pipeline"]
    assert any(l.startswith("case v3_one_word_dwell") and " miss " in l for l in lines)
    assert code == 0


def test_listed_miss_that_passes_is_printed():
    results = [Result("v3_one_word_dwell", "V3", True), Result("b", "R3", False)]
    text, code = logic.report(results, 0, 1.0, LISTED)
    lines = text.splitlines()
    assert lines[:3] == ["failures = 1", "listed_misses = 0",
                         "listed miss v3_one_word_dwell passes: measures the pipeline"]
    assert code == 0


def test_listed_case_that_cannot_run_is_counted():
    results = [Result("v3_one_word_dwell", "V3", False, note="model crashed", error=True)]
    text, code = logic.report(results, 0, 1.0, LISTED)
    assert text.splitlines()[:2] == ["failures = 1", "listed_misses = 0"]
    assert code == 2


def test_committed_list_names_its_reason():
    assert set(logic.LISTED_MISSES) == {"v3_one_word_dwell"}
    assert "pipeline" in logic.LISTED_MISSES["v3_one_word_dwell"]
    line = logic.report([Result("v3_one_word_dwell", "V3", False)], 0, 1.0)[0].splitlines()[2]
    assert line.startswith("listed miss v3_one_word_dwell: ")
    assert logic.FIGURE.search(line) is None


def test_case_lines_are_not_figures():
    line = Result("s2_start_000", "S2,V5", True, {"status": 1, "order": "0>1>2"}).line()
    assert logic.FIGURE.fullmatch(line) is None
    assert line.split()[:3] == ["case", "s2_start_000", "pass"]


def test_bench_without_parameter_sets_cannot_run(tmp_path, capsys):
    code = logic.main(["--cases", str(tmp_path), "--folder", str(tmp_path / "run"),
                       "--binary", str(stand_in(tmp_path, "exit 0\n"))])
    out = capsys.readouterr()
    assert code == 2
    assert "failures" not in out.out and "logic_cpu_s" in out.out
    assert "params_tt.txt" in out.err


class StubBench:
    """Stands in for the bench: hands back a prepared run."""

    def __init__(self, run):
        found = logic.logic_constants()
        self.state, self.status, self.addr = found["state"], found["status"], found["addr"]
        self.prepared = run

    def schedule(self):
        return logic.Schedule(self.addr)

    def train(self, *args, **kwargs):
        return self.prepared


def prepared(status, states):
    rows = np.array([row(i, s) for i, s in enumerate(states)], dtype=float)
    return logic.Run({"model_train_status": status, "model_train_words": 2 * len(states)}, rows)


def test_timeout_case_passes_on_its_own_status():
    bench = StubBench(prepared(4, [0, 1, 1, 2, 2]))
    result = logic.timeout_case(bench, "timeout_lock", 2, 4, logic.QUICK)
    assert result.passed and result.figures["order"] == "0>1>2"


def test_planted_wrong_status_fails_the_case_and_is_counted():
    bench = StubBench(prepared(3, [0, 1, 1, 2, 2]))
    wrong_status = logic.timeout_case(bench, "timeout_lock", 2, 4, logic.QUICK)
    bench = StubBench(prepared(4, [0, 1, 1]))
    wrong_state = logic.timeout_case(bench, "timeout_lock", 2, 4, logic.QUICK)
    assert not wrong_status.passed and not wrong_state.passed
    text, code = logic.report([wrong_status, wrong_state, Result("c", "-", True)], 0, 1.0)
    assert text.splitlines()[0] == "failures = 2" and code == 0


# ------------------------------------------------------------------------------
# Retrain measures
# ------------------------------------------------------------------------------
FOUND = logic.logic_constants()
S, C = FOUND["state"], FOUND["status"]
DEPTH = 2
SPAN = 3
TARGETS = {"d0": -5, "d1": 4, "e0": -3, "e1": 6, "x0": -5, "x1": 4}


class Codes:
    """Trace written a logic word at a time, two rows a word, with the
    logic's dither triangle on pi_x."""

    def __init__(self, depth=DEPTH, separation=20):
        self.rows = []
        self.depth = depth
        self.offset, self.rising = -depth, True
        self.code = dict(pi_d=0, separation=separation, tap=0, **{k: 0 for k in logic.SLICERS})
        self.status = C["RUNNING"]

    def words(self, state, count, set_codes=None, toward=None, step=None):
        for i in range(count):
            fresh = i == 0 and bool(set_codes)
            if fresh:
                self.code.update(set_codes)
            for name, target in ({} if fresh else toward or {}).items():
                self.code[name] += int(np.sign(target - self.code[name]))
            for name, move in (step or {}).items():
                self.code[name] = (self.code[name] + move(i)) % 128 if name == "pi_d" else self.code[name] + move(i)
            if self.rising:
                if self.offset >= self.depth:
                    self.rising = False
                else:
                    self.offset += 1
            elif self.offset <= -self.depth:
                self.rising = True
            else:
                self.offset -= 1
            c = self.code
            for _ in range(2):
                word = len(self.rows)
                self.rows.append([word, word * 6.7e-10, state, self.status, c["pi_d"],
                                  (c["pi_d"] + c["separation"] + self.offset) % 128, c["tap"],
                                  *(c[k] for k in logic.SLICERS), 0, 0])
        return self

    def scan(self, span=SPAN):
        """Separation out to -span, up to +span and back, pi_d against it."""
        moves = [-1] * span + [1] * (2 * span) + [-1] * span
        for move in moves:
            self.words(S["CENTRE"], 2, step={"separation": lambda i, m=move: m if i == 0 else 0,
                                             "pi_d": lambda i, m=move: -m if i == 0 else 0})
        return self

    def training(self, calibrate=8, trims=TARGETS, search_in_lock=False):
        self.words(S["RESET"], 2)
        self.words(S["CALIBRATE"], calibrate, set_codes={k: 0 for k in logic.SLICERS} | {"tap": 0},
                   toward=None if search_in_lock else trims)
        self.words(S["LOCK"], 8, step={"pi_d": lambda i: 1}, toward=trims if search_in_lock else None)
        self.words(S["ADAPT"], 8, toward={"tap": 3, "e0": trims["e0"] + 12, "e1": trims["e1"] + 12})
        self.scan()
        self.words(S["CHECK"], 6)
        self.status = C["TRAINED"]
        return self

    def mission(self, count=40, step=None):
        return self.words(S["MISSION"], count, step=step or {"pi_d": lambda i: (1, 0, -1, 0)[i % 4]})

    def array(self):
        return np.array(self.rows, dtype=float)


class Context:
    state, status = S, C


def plan(retrain_word, before="MISSION", before_status="TRAINED", hold=0):
    least = {name: 4 for name in logic.TRAINING_STATES}
    return logic.RetrainPlan(retrain_word, before, before_status, least, SPAN, DEPTH, dict(TARGETS), hold)


def retrained(first=None, second=None, mission=None):
    trace = Codes()
    (first or (lambda t: t.training().mission()))(trace)
    word = len(trace.rows)
    (second or (lambda t: t.training()))(trace)
    (mission or (lambda t: t.mission()))(trace)
    return trace.array(), word


def test_state_visits_and_unwrapped_codes():
    rows = np.array([row(i, s) for i, s in enumerate([0, 0, 1, 1, 1, 2, 1])], dtype=float)
    assert logic.state_visits(rows) == [(0, 0, 1), (1, 2, 4), (2, 5, 5), (1, 6, 6)]
    assert list(logic.unwrapped([126, 127, 0, 1])) == [126, 127, 128, 129]
    assert list(logic.unwrapped([1, 0, 127, 126])) == [1, 0, -1, -2]


def test_separation_track_known_answer():
    rows = Codes(separation=20).words(S["MISSION"], 60).array()
    track = logic.separation_track(rows, DEPTH)
    assert logic.dither_rows(DEPTH) == 20
    assert np.all(track[np.isfinite(track)] == 20)
    assert np.isnan(track[:10]).all() and np.isnan(track[-9:]).all()
    # across the wrap of pi_x
    rows = Codes(separation=126).words(S["MISSION"], 60).array()
    assert np.all(logic.separation_track(rows, DEPTH)[10:-10] == 126)


def test_separation_moves_inside_centre_only_are_kept():
    rows = Codes().words(S["MISSION"], 30).scan().words(S["MISSION"], 30).array()
    assert logic.separation_moves(rows, S["CENTRE"], DEPTH) == 0
    # one step in mission, either way
    for move in (1, -1):
        trace = Codes().words(S["MISSION"], 30)
        trace.words(S["MISSION"], 30, step={"separation": lambda i, m=move: m if i == 15 else 0})
        assert logic.separation_moves(trace.array(), S["CENTRE"], DEPTH) == 1


def test_stray_moves_known_answer():
    trace = Codes().words(S["CALIBRATE"], 4, toward={"d0": 3}).words(S["LOCK"], 6, toward={"d0": 7})
    rows = trace.array()
    strays = logic.stray_moves(rows, S)
    # moves in the first three words of LOCK lie inside the latency, the fourth is a stray
    assert strays == [(14, "d0", S["LOCK"])]
    # pi_d may move in lock but not in FAILED
    rows = Codes().words(S["LOCK"], 4, step={"pi_d": lambda i: 1}).words(S["FAILED"], 6, step={"pi_d": lambda i: 1})
    assert [(c, s) for _, c, s in logic.stray_moves(rows.array(), S)] == [("pi_d", S["FAILED"])] * 3


def test_least_words_of_each_state():
    values = {"DWELL": 8, "CAL_WINDOW": 32, "ACQ_SHIFT": 4, "ACQ_LENGTH": 512, "LMS_WINDOW": 32, "LMS_BLOCK": 16,
              "SCAN_SPAN": 24, "SCAN_WINDOW": 16, "CHECK_LENGTH": 256}
    assert logic.least_words(values) == {"CALIBRATE": 40, "LOCK": 2048, "ADAPT": 512, "CENTRE": 784, "CHECK": 256}


def test_retrain_in_full_passes():
    rows, word = retrained()
    result = logic.judge_retrain(Context, "retrain", rows, plan(word))
    assert result.passed, result.line()
    assert result.figures["order"] == "0>1>2>3>4>5>6"
    assert result.figures["scan_steps"] >= 2 * SPAN and result.figures["trim_gap"] == 0


def test_retrain_with_a_calibration_of_one_word_fails():
    rows, word = retrained(second=lambda t: t.training(calibrate=1, search_in_lock=True))
    result = logic.judge_retrain(Context, "retrain", rows, plan(word))
    assert not result.passed
    assert result.figures["short"] == "calibrate" and result.figures["stray_moves"] > 0


def test_retrain_whose_separation_moves_in_mission_fails():
    sweep = {"separation": lambda i: 1 if i % 4 == 0 else 0, "pi_d": lambda i: -1 if i % 4 == 0 else 0}
    rows, word = retrained(mission=lambda t: t.mission(40, step=sweep))
    result = logic.judge_retrain(Context, "retrain", rows, plan(word))
    assert not result.passed and result.figures["separation_moved"] > 0


def test_retrain_after_failure_with_pi_d_moving_in_failed_fails():
    def failed(trace, moving):
        trace.words(S["RESET"], 2)
        trace.words(S["CALIBRATE"], 8, toward=TARGETS)
        trace.status = C["LOCK_TIMEOUT"]
        trace.words(S["FAILED"], 40, step={"pi_d": (lambda i: 1) if moving else (lambda i: 0)})

    for moving in (False, True):
        rows, word = retrained(first=lambda t: failed(t, moving))
        result = logic.judge_retrain(Context, "retrain", rows, plan(word, "FAILED", "LOCK_TIMEOUT", hold=60))
        assert result.passed != moving, result.line()
        assert result.figures["failed_words"] == 40
    assert result.figures["failed_moves"] == 40


def test_retrain_that_ends_off_trained_or_never_starts_fails():
    rows, word = retrained(second=lambda t: t.words(S["RESET"], 2).words(S["CALIBRATE"], 1), mission=lambda t: None)
    rows[word:, logic.COL["status"]] = C["CAL_RANGE"]
    assert not logic.judge_retrain(Context, "retrain", rows, plan(word)).passed

    rows = Codes().training().mission(80).array()
    assert not logic.judge_retrain(Context, "retrain", rows, plan(len(rows) // 2)).passed
    with pytest.raises(BenchError):
        logic.judge_retrain(Context, "retrain", rows, plan(len(rows) + 10))


def test_retrain_left_in_the_wrong_state_fails():
    rows, word = retrained()
    assert not logic.judge_retrain(Context, "retrain", rows, plan(word, "FAILED", "CAL_RANGE")).passed
    assert not logic.judge_retrain(Context, "retrain", rows, plan(word, hold=10)).passed


def test_calibrated_codes_are_taken_after_the_latency():
    rows = Codes().words(S["CALIBRATE"], 4, toward={"d0": 9}).words(S["LOCK"], 6, toward={"d0": 9}).array()
    assert logic.calibrated_codes(rows, S["CALIBRATE"])["d0"] == 7
    with pytest.raises(BenchError):
        logic.calibrated_codes(rows, S["CENTRE"])


# ------------------------------------------------------------------------------
# Idle measures
# ------------------------------------------------------------------------------
def integral_reads(prefix, steps):
    value = int(round(steps * 2 ** 32))
    return {f"{prefix}_lo": value & 0xFFFF, f"{prefix}_mid": (value >> 16) & 0xFFFF,
            f"{prefix}_hi": (value >> 32) & 0xFFFF}


def test_integral_snapshot_in_both_signs():
    for steps in (0.307, -0.307, 0.75, -1.0):
        assert logic.integral_of(logic.Run(integral_reads("a", steps)), "a") == pytest.approx(steps, abs=1e-9)
    with pytest.raises(BenchError):
        logic.integral_of(logic.Run({"a_lo": 1, "a_mid": 2}), "a")


LATENCY = 2
IDLE = 200


def idle_run(held=0.3, drift=0.3, held_end=None, after=("WAKE", "MISSION"), errors=0):
    """Mission, IDLE words of idle in which pi_d follows `drift`, the wake."""
    phase = 40.0
    rows = []
    states = [S["MISSION"]] * 100 + [S["IDLE"]] * IDLE + [S[after[0]]] * 30 + [S[after[1]]] * 170
    for word, state in enumerate(states):
        for half in range(2):
            rows.append(row(2 * word + half, state, pi_d=int(math.floor(phase)) % 128))
        phase += drift if state == S["IDLE"] else held
    rows = np.array(rows, dtype=float)
    rows[:, logic.COL["status"]] = C["TRAINED"] if after[1] == "MISSION" else C["WAKE_TIMEOUT"]
    # the trace shows codes LATENCY rows late
    rows[LATENCY:, logic.COL["pi_d"]] = rows[:-LATENCY, logic.COL["pi_d"]]
    figures = dict(integral_reads("idle_start", held), **integral_reads("idle_end", held if held_end is None
                                                                            else held_end))
    figures.update(wake_bits_lo=3200, wake_bits_hi=0, wake_errors_lo=errors, wake_errors_hi=0)
    return logic.Run(figures, rows)


def idle_plan(frequency=0.3):
    return logic.IdlePlan(IDLE, LATENCY, frequency, 64, 3200, 2 * 400)


def test_idle_with_the_held_frequency_passes_in_both_signs():
    for steps in (0.3, -0.3):
        result = logic.judge_idle(Context, "idle", idle_run(steps, steps), idle_plan())
        assert result.passed, result.line()
        assert result.figures["pi_d_drift"] == pytest.approx(steps * IDLE, abs=1.0)
        assert result.figures["idle_words"] == IDLE


def test_idle_with_pi_d_frozen_at_a_nonzero_integral_fails():
    result = logic.judge_idle(Context, "idle", idle_run(0.3, 0.0), idle_plan())
    assert not result.passed
    assert abs(result.figures["pi_d_drift"]) < 1 and result.figures["expected_drift"] == pytest.approx(60)


def test_idle_with_a_drift_of_the_wrong_sign_or_size_fails():
    for drift in (-0.3, 0.15, 0.6):
        assert not logic.judge_idle(Context, "idle", idle_run(0.3, drift), idle_plan()).passed


def test_idle_integral_that_moves_or_misses_the_offset_fails():
    assert not logic.judge_idle(Context, "idle", idle_run(0.3, 0.3, held_end=0.29), idle_plan()).passed
    assert not logic.judge_idle(Context, "idle", idle_run(0.15, 0.15), idle_plan()).passed


def test_idle_without_relock_or_with_errors_fails():
    assert not logic.judge_idle(Context, "idle", idle_run(after=("WAKE", "FAILED")), idle_plan()).passed
    assert not logic.judge_idle(Context, "idle", idle_run(errors=3), idle_plan()).passed
    rows = idle_run().trace
    rows[:, logic.COL["state"]] = S["MISSION"]
    result = logic.judge_idle(Context, "idle", logic.Run(idle_run().figures, rows), idle_plan())
    assert not result.passed and result.figures == {"idle_visits": 0}


def test_idle_without_its_reads_cannot_be_judged():
    run = idle_run()
    del run.figures["idle_end_hi"]
    with pytest.raises(BenchError):
        logic.judge_idle(Context, "idle", run, idle_plan())


# ------------------------------------------------------------------------------
# Lag measures
# ------------------------------------------------------------------------------
def linear_table(mv_per_code=2.0, edge_mv=3.0):
    codes = np.arange(-127, 128)
    return {"trim_code": codes, "trim_data_v": mv_per_code * 1e-3 * codes, "trim_edge_v": edge_mv * 1e-3 * codes,
            "summer_dc_in": np.array([-0.1, 0.1]), "summer_dc_out": np.array([-0.2 + 0.004, 0.2 + 0.004])}


def test_crossing_code_in_both_directions():
    records = linear_table()
    assert logic.crossing_code(records, 0.0101) == 6
    assert logic.crossing_code(records, -0.0101) == -6
    assert logic.crossing_code(records, 0.0101, edge=True) == 4
    assert logic.crossing_code(records, 0.3) == 127
    assert logic.crossing_code(records, -0.3) == -127


def test_balance_points_take_the_summer_centre_for_data_slicers_only():
    balance = logic.balance_points(linear_table(), {k: 10.0 for k in logic.SLICERS})
    assert balance["d0"] == pytest.approx(0.004 - 0.010)
    assert balance["x0"] == pytest.approx(-0.010)


def test_search_overshoot_known_answer():
    records = linear_table()
    offsets = {k: -10.0 for k in logic.SLICERS}
    # data slicers cross at code 8 (16 mV past 14 mV), edge slicers at 4 (12 mV past 10 mV)
    walk = {k: [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 8] if k[0] != "x" else [0, 1, 2, 3, 4, 3] for k in logic.SLICERS}
    longest = max(len(v) for v in walk.values())
    rows = np.zeros((longest, len(logic.TRACE_COLUMNS)))
    for k, codes in walk.items():
        rows[:, logic.COL[k]] = codes + [codes[-1]] * (longest - len(codes))
    assert logic.search_overshoot(records, rows, offsets) == [1, 1, 1, 1, 0, 0]


def test_lag_verdict():
    lagged = [[1, 0, 1, 0, 0, 0], [0, 0, 0, 0, 0, 0]]
    clean = [[0] * 6, [0] * 6]
    result = logic.judge_lag("lag", lagged, clean, [0.4, -0.9])
    assert result.passed and result.figures["lagged_mean_codes"] == pytest.approx(2 / 12)
    # a lag-free overshoot, no more overshoot with the lag, a residual past one step
    assert not logic.judge_lag("lag", lagged, [[0] * 6, [0, 0, 0, 0, 0, 1]], [0.4]).passed
    assert not logic.judge_lag("lag", clean, clean, [0.4]).passed
    assert not logic.judge_lag("lag", lagged, clean, [0.4, -1.2]).passed
    assert not logic.judge_lag("lag", lagged, clean, [1.2, 0.4]).passed
    with pytest.raises(BenchError):
        logic.judge_lag("lag", [], [], [0.4])
    with pytest.raises(BenchError):
        logic.judge_lag("lag", lagged, clean[:1], [0.4])


@pytest.mark.parametrize("slicer,shift", [("d0", 3), ("x1", -3), ("e1", -2)])
def test_retrain_trims_off_the_fresh_ones_fail_past_the_tolerance(slicer, shift):
    trims = dict(TARGETS, **{slicer: TARGETS[slicer] + shift})
    rows, word = retrained(second=lambda t: t.training(trims=trims))
    result = logic.judge_retrain(Context, "retrain", rows, plan(word))
    assert result.figures["trim_gap"] == abs(shift)
    assert result.passed == (abs(shift) <= logic.TRIM_TOLERANCE)


@pytest.mark.parametrize("stretch", [0, 1])
def test_separation_move_in_either_stretch_is_found(stretch):
    trace = Codes().words(S["MISSION"], 30)
    for k in range(2):
        trace.words(S["MISSION"], 30, step={"separation": lambda i, k=k: 2 if (k == stretch and i == 15) else 0})
        if k == 0:
            trace.scan()
    assert logic.separation_moves(trace.array(), S["CENTRE"], DEPTH) == 2
