# ==============================================================================
# test_logic_functions.py -- rx_logic on a behavioural lane, in Verilator
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rajolo import loop

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "logic_functions.sv"


def rtl_sources():
    package = RTL / "rx_pkg.sv"
    return [package] + sorted(p for p in RTL.glob("*.sv") if p != package)


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    """The bench built once, with the concurrent assertions compiled in.

    The C++ is built without optimisation, which halves the build's CPU and
    costs less than that in the cases."""
    assert shutil.which("verilator"), "verilator is not on PATH"
    folder = tmp_path_factory.mktemp("logic_functions")
    command = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1ps",
               "-j", "1", "-Wno-lint", "-Wno-style", "--top-module", "logic_functions",
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               "-Mdir", str(folder / "obj")] + [str(p) for p in rtl_sources()] + [str(BENCH)]
    build = subprocess.run(command, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    return folder / "obj" / "Vlogic_functions"


def run_case(binary, name):
    run = subprocess.run([str(binary), f"+case={name}"], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-3000:]
    assert "Assertion failed" not in output, output[-3000:]
    assert f"case = {name}" in run.stdout
    failures = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert failures == ["0"], output[-3000:]
    return run.stdout


# ------------------------------------------------------------------------------
# Training on the behavioural lane
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "train",
    "expansive_trim",
    "frequency_offset",
    "lms_from_rails",
    "prbs31",
])
def test_training_reaches_mission(binary, name):
    output = run_case(binary, name)
    assert "mission_errors = 0" in output


@pytest.mark.parametrize("name", ["idle_wake", "prbs_errors"])
def test_mission_functions(binary, name):
    run_case(binary, name)


@pytest.mark.parametrize("name", [
    "calibration_range",
    "no_transitions",
    "check_timeout",
])
def test_training_fails_with_its_status_code(binary, name):
    run_case(binary, name)


# ------------------------------------------------------------------------------
# Retraining, time-outs and idle
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "retrain_after_cal_range",
    "timeout_holds",
])
def test_retrain_reaches_mission(binary, name):
    output = run_case(binary, name)
    assert "mission_errors = 0" in output


def figure(output, name):
    values = re.findall(rf"^{name} = (-?[\d.]+)$", output, re.MULTILINE)
    assert len(values) == 1, name
    return float(values[0])


def test_retrain_after_mission_counts_each_state(binary):
    output = run_case(binary, "retrain_after_mission")
    assert "mission_errors = 0" in output
    assert figure(output, "calibrate_words_over_two_rounds") == 1
    assert figure(output, "centre_words_over_scan") == 1
    assert figure(output, "mission_separation_moves") == 0


def test_idle_follows_the_held_frequency(binary):
    output = run_case(binary, "idle_frequency")
    # 750 idle words at +300 ppm, 0.3072 steps a word
    assert 200 <= figure(output, "idle_steps") <= 260
    assert figure(output, "idle_down_steps") == 0
    assert figure(output, "idle_integral_change") == 0
    assert figure(output, "wake_words") < 512


def test_every_register_reads_back(binary):
    run_case(binary, "registers")


def test_unknown_case_fails(binary):
    run = subprocess.run([str(binary), "+case=nothing"], capture_output=True, text=True)
    assert "failures = 1" in run.stdout


# ------------------------------------------------------------------------------
# Dither of the RTL against the budget script's sequence
# ------------------------------------------------------------------------------
def test_rtl_dither_is_the_budget_sequence(binary):
    output = run_case(binary, "dither")
    seen = [int(v) for v in re.findall(r"^dither \d+ = (-?\d+)$", output, re.MULTILINE)]
    assert len(seen) == 120
    period = loop.dither_sequence(13)
    repeated = np.tile(period, 4)
    starts = [s for s in range(period.size)
              if np.array_equal(repeated[s:s + len(seen)], seen)]
    assert starts, f"RTL dither {seen[:60]} is not the budget sequence"
    assert loop.detector_slope(seen[:period.size]) == pytest.approx(2 / 27)


# ------------------------------------------------------------------------------
# Offset search against its written rule
# ------------------------------------------------------------------------------
CAL_WINDOW = 32                   # words, as quick_settings writes it
DWELL = 8


def search_step(ones, code, slicer):
    """One decision of the offset search, as (code, finished, range_end)."""
    half = 4 * CAL_WINDOW
    too_many = ones > half
    deviation = abs(ones - half)
    if deviation <= CAL_WINDOW // 2:
        return code, True, False
    direction = 1 if too_many else -1
    if slicer["moved"] and too_many != slicer["upward"]:
        if slicer["deviation"] < deviation:
            code += direction
        return code, True, False
    if code == 127 * direction:
        return code, True, True
    slicer.update(moved=True, upward=too_many, deviation=deviation)
    return code + direction, False, False


def test_offset_search_follows_its_rule(binary):
    output = run_case(binary, "offset_trace")
    decisions = re.findall(r"^search (\d+) (\d) (\d+) (-?\d+) (\d)$", output, re.MULTILINE)
    results = re.findall(r"^result (\d) (-?\d+) (\d) (\d)$", output, re.MULTILINE)
    assert len(decisions) == len(results) > 6 * 20

    slicers = [dict(moved=False, upward=False, deviation=0) for _ in range(6)]
    words = sorted({int(d[0]) for d in decisions})
    assert set(np.diff(words)) == {DWELL + CAL_WINDOW}
    checked = 0
    stepped_back = 0
    for (_, index, ones, code, finished), result in zip(decisions, results):
        index, ones, code = int(index), int(ones), int(code)
        assert int(result[0]) == index
        if finished == "1":
            assert int(result[1]) == code
            continue
        wanted = search_step(ones, code, slicers[index])
        assert (int(result[1]), result[2] == "1", result[3] == "1") == wanted, (index, ones, code)
        stepped_back += wanted[1] and int(result[1]) != code
        checked += 1
    assert checked > 100
    assert stepped_back >= 1

    final = {int(r[0]): (int(r[1]), r[3] == "1") for r in results}
    assert final[4] == (127, True)
    assert final[0][0] == 16
    assert final[1][0] == -10
    assert abs(final[3][0] * 2.5 + 61.1) <= 1.25


# ------------------------------------------------------------------------------
# LMS settle rule and eye-scan level against their written rules
# ------------------------------------------------------------------------------
def lms_moves(codes, signs):
    """One window's step of the tap and both levels, with the tap's stops and
    the levels' range ends."""
    tap, e0, e1 = codes
    move_tap = 1 if signs[0] > 0 and tap < 31 else (-1 if signs[0] < 0 and tap > 0 else 0)
    moves = [move_tap]
    for level, sign in zip((e0, e1), signs[1:]):
        moves.append(1 if sign > 0 and level < 127 else (-1 if sign < 0 and level > -127 else 0))
    return moves


def block_mean(block, windows):
    """Mean codes of a block, rounded to the nearest code, halves up."""
    tap = (sum(c[0] for c in block) + windows // 2) // windows
    levels = [(sum(c[i] + 127 for c in block) + windows // 2) // windows - 127 for i in (1, 2)]
    return (tap, *levels)


def replay_lms(output):
    """Codes of every traced window and every settled block against the rule."""
    counts = dict(windows=0, quiet=0, busy=0, moved_by_mean=0, blocks=set())
    expected = pending = None
    block, net = [], [0, 0, 0]
    for kind, text in re.findall(r"^(start|window|mean) (.*)$", output, re.MULTILINE):
        values = [int(v) for v in text.split()]
        if kind == "start":
            assert pending is None
            windows, tolerance = values
            counts["blocks"].add(windows)
            expected, block, net = None, [], [0, 0, 0]
        elif kind == "window":
            assert pending is None, "a settled block did not load its mean"
            codes, signs = tuple(values[1:4]), values[4:7]
            if expected is not None:
                assert codes == expected, (values[0], codes, expected)
            counts["windows"] += 1
            moves = lms_moves(codes, signs)
            stepped = tuple(c + m for c, m in zip(codes, moves))
            block.append(codes)
            net = [n + m for n, m in zip(net, moves)]
            expected = stepped
            if len(block) == windows:
                if all(abs(n) <= tolerance for n in net):
                    expected = pending = block_mean(block, windows)
                    counts["quiet"] += 1
                    counts["moved_by_mean"] += pending != stepped
                else:
                    counts["busy"] += 1
                block, net = [], [0, 0, 0]
        else:
            assert pending is not None, "mean codes loaded outside a settled block"
            assert tuple(values[:3]) == pending and values[3] == 1, (values, pending)
            pending = None
    return counts


def test_block_mean_rounds_halves_up():
    assert block_mean([(6, 42, -3), (7, 43, -4)], 2) == (7, 43, -3)
    assert block_mean([(6, 42, -3)] * 2 + [(7, 43, -4)], 3) == (6, 42, -3)
    assert block_mean([(6, 42, -3)] + [(7, 43, -4)] * 2, 3) == (7, 43, -4)


def test_lms_settles_on_the_block_mean(binary):
    counts = replay_lms(run_case(binary, "lms_trace"))
    assert counts["blocks"] == {13, 16}
    assert counts["windows"] > 300
    assert counts["quiet"] >= 10
    assert counts["busy"] >= 1
    assert counts["moved_by_mean"] >= 1


def scan_code(level, zero, code):
    """Scan level of one error slicer, rounded toward its calibrated code."""
    part = abs(code - zero) * level // 16
    return zero + part if code >= zero else zero - part


def test_scan_code_known_answers():
    assert scan_code(8, -48, -16) == -32
    assert scan_code(8, 24, 57) == 40
    assert scan_code(8, 24, -9) == 8
    assert scan_code(0, 24, 57) == 24
    assert scan_code(15, -3, 13) == 12


def test_scan_level_is_taken_above_the_calibrated_code(binary):
    output = run_case(binary, "error_offset")
    assert "mission_errors = 0" in output
    scans = re.findall(r"^scan (.*)$", output, re.MULTILINE)
    assert len(scans) == 1
    level, cal0, zero0, dlev0, scan0, cal1, zero1, dlev1, scan1 = (int(v) for v in scans[0].split())
    assert (zero0, zero1) == (cal0, cal1)
    assert zero1 < -40 and dlev1 > zero1
    assert scan0 == scan_code(level, zero0, dlev0)
    assert scan1 == scan_code(level, zero1, dlev1)
