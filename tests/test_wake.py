# ==============================================================================
# test_wake.py -- idle and wake on held codes, and its measure
# ==============================================================================
import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rajolo import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vmodel_top"
SYNTHETIC = ROOT / "tests" / "cases" / "model" / "params_synthetic.txt"

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CODES = bench.logic_codes()
STATE, STATUS = CODES
WINDOW = 64
LIMIT = 16


# ------------------------------------------------------------------------------
# Traces made up here
# ------------------------------------------------------------------------------
def trace(idle, after, bad=(), status=None, unlocked=()):
    """Rows of idle, then rows after the wake request. Bad word clocks carry
    checker errors, unlocked ones an unlocked checker."""
    rows = idle + after
    t = {name: np.zeros(rows) for name in bench.WAKE_COLUMNS}
    t["clock"] = np.arange(rows, dtype=float)
    t["idle_request"][:idle] = 1
    t["state"][:idle] = STATE["IDLE"]
    t["state"][idle:] = STATE["WAKE"]
    t["state"][idle + 40:] = STATE["MISSION"]
    t["status"][:] = STATUS["TRAINED"] if status is None else status
    t["prbs_locked"][:] = 1
    t["pi_d"][:idle] = np.arange(idle) % 128
    t["blend"][:] = 1.0
    for i in bad:
        t["prbs_word_errors"][idle + i] = 3
    for i in unlocked:
        t["prbs_locked"][idle + i] = 0
    return t


def measure(t, window=WINDOW, limit=LIMIT):
    return bench.wake_measure(t, CODES, window, limit)


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------
def test_words_count_from_the_request_to_the_first_clean_word():
    found = measure(trace(10, 200, bad=range(0, 7)))
    assert found["words"] == 7 and found["found"]
    assert found["release"] == 10 and found["lock_words"] == 40 and found["idle_words"] == 10


def test_an_unlocked_checker_is_not_clean():
    assert measure(trace(10, 200, unlocked=range(0, 12)))["words"] == 12


def test_a_short_clean_run_before_a_burst_does_not_count():
    # a clean run shorter than the window, then a burst, then a long run
    found = measure(trace(5, 300, bad=[3, 50]))
    assert found["words"] == 51
    # the same burst later than a whole window after a clean start
    found = measure(trace(5, 300, bad=[3, 3 + WINDOW + 10]))
    assert found["words"] == 4


def test_the_model_check_and_the_sequencer_count():
    t = trace(8, 200)
    t["model_errors"][8 + 20] = 1
    assert measure(t)["words"] == 21
    t = trace(8, 200)
    t["state"][8 + 30] = STATE["FAILED"]
    assert measure(t)["words"] == 31


def test_a_wake_that_never_becomes_clean_counts_past_the_limit():
    t = trace(10, 200, status=STATUS["WAKE_TIMEOUT"])
    t["status"][:10] = STATUS["TRAINED"]
    found = measure(t)
    assert not found["found"] and found["words"] == 200 > LIMIT
    found = measure(trace(10, 200, bad=range(0, 200, 50)))
    assert not found["found"] and found["words"] == 200


def test_a_wake_without_mission_counts_past_the_limit():
    t = trace(10, 200)
    t["state"][10:] = STATE["WAKE"]
    found = measure(t)
    assert found["found"] and not found["lock_found"] and found["lock_words"] == 200


def test_idle_drift_is_unwrapped():
    t = trace(300, 200)
    assert measure(t)["idle_drift"] == 299
    t["pi_d"][:300] = (-np.arange(300)) % 128
    assert measure(t)["idle_drift"] == -299


@pytest.mark.parametrize("change, message", [
    (lambda t: t["idle_request"].__setitem__(slice(None), 1), "no wake request"),
    (lambda t: t["idle_request"].__setitem__(0, 0), "does not start in idle"),
    (lambda t: t["idle_request"].__setitem__(150, 1), "requested again"),
    (lambda t: t["idle_request"].__setitem__(3, 2), "not a bit"),
    (lambda t: t["state"].__setitem__(slice(0, 10), STATE["MISSION"]), "no idle word clock"),
])
def test_garbled_trace_fails(change, message):
    t = trace(10, 200)
    change(t)
    with pytest.raises(bench.ModelError, match=message):
        measure(t)


def test_short_trace_fails():
    with pytest.raises(bench.ModelError, match="needed to judge"):
        measure(trace(10, WINDOW + LIMIT - 1))


def write(path, t):
    rows = np.column_stack([t[name] for name in bench.WAKE_COLUMNS])
    np.savetxt(path, rows, fmt="%.5g", header=" ".join(bench.WAKE_COLUMNS))


def test_trace_file_round_trip(tmp_path):
    path = tmp_path / "wake.txt"
    write(path, trace(10, 200, bad=[0, 1]))
    assert measure(bench.read_wake_trace(path))["words"] == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\n5 ", "\n7 ", 1), "not one a word clock"),
    (lambda text: text.replace("\n5 1", "\n5 0.5", 1), "not a whole number"),
    (lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()), "not a wake trace"),
    (lambda text: text.replace("\n5 1", "\n5 x", 1), "could not convert|wake trace"),
    (lambda text: text.replace("\n5 1", "\n5 nan", 1), "non-finite"),
])
def test_garbled_trace_file_fails(tmp_path, edit, message):
    path = tmp_path / "wake.txt"
    write(path, trace(10, 200))
    path.write_text(edit(path.read_text()))
    with pytest.raises(bench.ModelError, match=message):
        bench.read_wake_trace(path)


def test_missing_trace_file_fails(tmp_path):
    with pytest.raises(bench.ModelError):
        bench.read_wake_trace(tmp_path / "none.txt")


def test_missing_state_codes_fail(tmp_path):
    path = tmp_path / "rx_pkg.sv"
    path.write_text(re.sub(r"STATE_WAKE\s*=", "STATE_AWAKE =", (ROOT / "rtl" / "rx_pkg.sv").read_text()))
    with pytest.raises(bench.ModelError, match="WAKE"):
        bench.logic_codes(path)


# ------------------------------------------------------------------------------
# Headers and the moving parameters
# ------------------------------------------------------------------------------
HEADER = """* corner ss
.include /models/7nm_SS.pm
.option seed=1 reltol=1e-4
.temp 100
.param vdd=0.665
.param rscale=1.15
.param vdd_ring=0.5
.include "/cells/extra.sp"
"""


def test_point_header_moves_only_supply_and_temperature():
    text = ch.point_header(HEADER, 0.7, 60.0)
    assert ch.header_point(text) == (0.7, 60.0)
    assert ".param rscale=1.15\n" in text and "7nm_SS.pm" in text and ".param vdd_ring=0.5\n" in text
    assert ".option seed=1 reltol=1e-4\n" in text and text.count("\n") == HEADER.count("\n")
    assert ch.header_point(HEADER) == (0.665, 100.0)


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 100\n", ""),
    HEADER.replace(".param vdd=0.665\n", ""),
    HEADER + ".temp 27\n",
])
def test_header_without_one_point_fails(header):
    with pytest.raises(ch.CharacteriseError, match="no single"):
        ch.point_header(header, 0.7, 60.0)


def test_trajectory_of_every_locked_corner():
    corners = ch.spice.corners()
    assert set(ch.TRAJECTORY) == set(corners)
    for name, (start, end) in ch.TRAJECTORY.items():
        assert start[0] == 0.700 and end[0] == 0.665 and end[1] - start[1] == 40.0
    assert ch.TRAJECTORY["ss"][1] == (corners["ss"]["vdd"], corners["ss"]["temp"])
    assert ch.TRAJECTORY["tt"][0] == (corners["tt"]["vdd"], corners["tt"]["temp"])


def runs(data, odd, path_even, path_odd, aperture_data, aperture_edge):
    return {"paths": {"even": data, "odd": odd, "path_even": path_even, "path_odd": path_odd},
            "aperture_data": (aperture_data, 0.1e-12), "aperture_edge": (aperture_edge, 0.1e-12)}


def test_clock_shift_known_answer():
    corner = runs(1.000e-9, 1.080e-9, 5e-12, 6e-12, 10e-12, 12e-12)
    point = runs(1.003e-9, 1.082e-9, 2e-12, 7e-12, 11e-12, 14e-12)
    shifts = np.array(ch.clock_shift(point, corner)) * 1e12
    assert shifts == pytest.approx([4.0, 3.0, 2.0, 5.0], abs=1e-6)
    back = np.array(ch.clock_shift(corner, point)) * 1e12
    assert back == pytest.approx([-4.0, -3.0, -2.0, -5.0], abs=1e-6)


def test_clock_shift_takes_the_near_cycle():
    corner = runs(1.000e-9, 1.080e-9, 0.0, 0.0, 0.0, 0.0)
    point = runs(1.000e-9 - ch.CYCLE + 2e-12, 1.080e-9, 0.0, 0.0, 0.0, 0.0)
    assert ch.clock_shift(point, corner)[0] * 1e12 == pytest.approx(2.0, abs=1e-6)


@pytest.fixture(scope="module")
def params():
    return ch.read_params(SYNTHETIC)


def test_wake_file_round_trip(params, tmp_path):
    records = ch.unmoved_wake(params, 2e-12)
    ch.write_wake(tmp_path / "wake.txt", records, params)
    text = (tmp_path / "wake.txt").read_text()
    assert re.search(r"^end_clock_shift 4 2e-12 2e-12 2e-12 2e-12$", text, re.M)
    assert re.search(r"^start_clock_shift 4 0 0 0 0$", text, re.M)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("end_pulse_in"), "no wake record end_pulse_in"),
    (lambda r: r.__setitem__("start_clock_shift", [0.0] * 3), "3 values"),
    (lambda r: r.__setitem__("end_trim_data_v", r["end_trim_data_v"][::-1]), "does not rise"),
    (lambda r: r.__setitem__("end_pulse_out", np.full(r["end_pulse_out"].size, np.nan)), "finite"),
    (lambda r: r.__setitem__("end_summer_gain", [1.0]), "unknown wake records"),
])
def test_garbled_wake_records_fail(params, tmp_path, change, message):
    records = ch.unmoved_wake(params)
    change(records)
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.write_wake(tmp_path / "wake.txt", records, params)


# ------------------------------------------------------------------------------
# Model runs on the synthetic set
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def binary():
    """The model binary, built by make when out of date."""
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert BINARY.is_file()
    return BINARY


def wake(binary, params_path, records, params, folder, window=WINDOW):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "wake.txt"
    ch.write_wake(path, records, params)
    return bench.wake_run(params_path, path, folder, "wake", 0, binary, idle=200, window=window)


@pytest.mark.parametrize("latency", [2.0, 0.5])
def test_no_step_wakes_in_the_pipeline_time(binary, params, tmp_path, latency):
    """With both ends equal the data are right as soon as the slicers run.
    One word clock takes the sequencer from idle to wake. pd then reaches
    the slicers half a word clock later, and the first whole word of live
    bits leaves a deserialiser of L word clocks' latency ceil((2L + 1) / 2)
    word clocks after the wake. The gearbox takes two more (half words on
    both edges, then the whole word registered), and the checker locks on
    its fourth clean word. The timing loop's lock rule arms after DWELL
    words and judges four whole dither periods of 4D words."""
    text = SYNTHETIC.read_text()
    text = re.sub(r"^deser_latency_words 1 \S+$", f"deser_latency_words 1 {latency:g}", text, flags=re.M)
    params_path = tmp_path / "params.txt"
    params_path.write_text(text)
    got, found = wake(binary, params_path, ch.unmoved_wake(params), params, tmp_path / "run")
    expected = 1 + math.ceil((2 * latency + 1) / 2) + 2 + 4
    assert found["found"] and found["words"] == expected
    dwell, period, periods = 32, 4 * 13, 4
    assert 1 + dwell + periods * period <= found["lock_words"] <= 2 + dwell + (periods + 1) * period
    assert got["model_wake_codes_moved"] == 0 and got["model_wake_clock_shift_data_even_ps"] == 0


@pytest.mark.parametrize("step_ui", [0.7, -0.7])
def test_data_step_larger_than_the_eye_never_wakes(binary, params, tmp_path, step_ui):
    """A step of the data clock against the edge clock is not tracked by the
    timing loop, and the separation is held, so a step past the eye's edge
    stays."""
    records = ch.unmoved_wake(params)
    records["end_clock_shift"] = [step_ui * ch.UI] * 2 + [0.0, 0.0]
    _, found = wake(binary, SYNTHETIC, records, params, tmp_path / "run", window=4096)
    assert found["words"] > 512 and not found["found"]


def test_common_step_within_the_eye_is_tracked(binary, params, tmp_path):
    records = ch.unmoved_wake(params, 0.3 * ch.UI)
    _, found = wake(binary, SYNTHETIC, records, params, tmp_path / "run", window=4096)
    assert found["found"] and found["words"] <= 16


def test_model_prints_the_moves_between_the_ends(binary, params, tmp_path):
    records = ch.unmoved_wake(params)
    records["end_clock_shift"] = [2e-12, 3e-12, 5e-12, 7e-12]
    records["end_trim_data_v"] = np.asarray(params["trim_data_v"]) + 4e-3
    records["end_trim_edge_v"] = np.asarray(params["trim_edge_v"]) - 1e-3
    records["end_pulse_in"] = np.asarray(params["pulse_in"]) * 0.9
    records["end_pulse_out"] = np.asarray(params["pulse_out"]) * 0.9
    got, _ = wake(binary, SYNTHETIC, records, params, tmp_path / "run")
    assert got["model_wake_clock_shift_data_even_ps"] == pytest.approx(2.0, abs=1e-4)
    assert got["model_wake_clock_shift_data_odd_ps"] == pytest.approx(3.0, abs=1e-4)
    assert got["model_wake_clock_shift_edge_even_ps"] == pytest.approx(5.0, abs=1e-4)
    assert got["model_wake_clock_shift_edge_odd_ps"] == pytest.approx(7.0, abs=1e-4)
    for name in ("d0", "d1", "e0", "e1"):
        assert got[f"model_wake_offset_shift_{name}_mv"] == pytest.approx(4.0, abs=1e-3)
    for name in ("x0", "x1"):
        assert got[f"model_wake_offset_shift_{name}_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert got["model_wake_front_peak_shift_ps"] == 0
    assert got["model_wake_front_gain_ratio"] == pytest.approx(0.9, abs=1e-6)


def test_wake_without_its_file_fails(binary, tmp_path):
    done = subprocess.run([str(binary), f"+params={SYNTHETIC}", "+mode=wake", f"+wake_trace={tmp_path / 't'}"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "+wake=FILE" in done.stdout + done.stderr


def test_short_wake_record_fails_in_the_model(binary, params, tmp_path):
    path = tmp_path / "wake.txt"
    ch.write_wake(path, ch.unmoved_wake(params), params)
    text = re.sub(r"^end_trim_edge_v 255 (\S+) ", "end_trim_edge_v 254 ", path.read_text(), flags=re.M)
    path.write_text(text)
    with pytest.raises(bench.ModelError, match="exited"):
        bench.wake_run(SYNTHETIC, path, tmp_path, "wake", 0, binary, idle=50, window=WINDOW)
