# ==============================================================================
# test_eye_centre.py -- separation scan against its written rule
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "eye_centre_cases.sv"

SPAN = 6
WINDOW = 4
START = 40
BASE = START - SPAN

# ------------------------------------------------------------------------------
# Cases as scripted in the bench: ones below the level per word at each
# position, the limit over a window, and the answer worked by hand as
# (first open, last open, separation), or None where no phase is open
# ------------------------------------------------------------------------------
CASES = [
    ([9, 9, 2, 0, 0, 0, 0, 0, 0, 1, 9, 9, 9], 0, (37, 42, 40)),   # upper end more open
    ([9, 9, 1, 0, 0, 0, 0, 0, 0, 2, 9, 9, 9], 0, (37, 42, 39)),   # lower end more open
    ([9, 9, 3, 0, 0, 0, 0, 0, 0, 3, 9, 9, 9], 0, (37, 42, 40)),   # equal: earlier data phase
    ([9, 9, 1, 0, 0, 0, 0, 0, 0, 0, 5, 9, 9], 0, (37, 43, 40)),   # odd run, exact middle
    ([0, 0, 0, 0, 5, 9, 9, 9, 9, 9, 9, 9, 9], 0, (34, 37, 35)),   # open to the scan's end
    ([0, 0, 0, 7, 9, 0, 0, 0, 0, 0, 0, 2, 9], 0, (39, 44, 42)),   # longer of two runs
    ([9, 0, 0, 0, 0, 0, 0, 3, 0, 0, 1, 9, 9], 0, (35, 40, 38)),   # a later short run leaves it
    ([9, 9, 2, 1, 0, 0, 0, 0, 1, 2, 9, 9, 9], 4, (37, 42, 40)),   # open within the limit
    ([9] * 13, 0, None),
]


def centre_rule(counts, limit):
    """(first open, last open, separation) of the scan, or None.

    The longest run of open positions wins (the first of equal ones). An odd
    run is centred exactly; an even one takes the middle position on the
    side whose closed neighbour counts fewer ones below, a scan end counting
    zero, and the upper one on equal counts.
    """
    totals = [WINDOW * c for c in counts]
    best = None
    start = None
    for p, total in enumerate(totals + [None]):
        if total is not None and total <= limit:
            start = p if start is None else start
            continue
        if start is not None:
            length = p - start
            if best is None or length > best[1]:
                best = (start, length)
            start = None
    if best is None:
        return None
    start, length = best
    before = totals[start - 1] if start > 0 else 0
    after = totals[start + length] if start + length < len(totals) else 0
    centre = start + (length - 1) // 2
    if length % 2 == 0 and after <= before:
        centre += 1
    return BASE + start, BASE + start + length - 1, BASE + centre


def test_rule_matches_the_answers_worked_by_hand():
    for counts, limit, wanted in CASES:
        assert centre_rule(counts, limit) == wanted, counts


def test_rule_takes_the_other_middle_when_the_counts_swap():
    counts = [9, 9, 2, 0, 0, 0, 0, 0, 0, 5, 9, 9, 9]
    assert centre_rule(counts, 0)[2] == 40 - 1
    assert centre_rule(counts[::-1], 0)[2] == 40 + 1


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert shutil.which("verilator"), "verilator is not on PATH"
    folder = tmp_path_factory.mktemp("eye_centre")
    package = RTL / "rx_pkg.sv"
    command = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1ps", "-j", "1",
               "-Wno-lint", "-Wno-style", "--top-module", "eye_centre_cases", "-Mdir", str(folder / "obj"),
               str(package), str(RTL / "eye_centre.sv"), str(BENCH)]
    build = subprocess.run(command, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(folder / "obj" / "Veye_centre_cases")], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-3000:]
    assert "Assertion failed" not in output and "%Error" not in output, output[-3000:]
    pattern = r"^case (\d+) done (\d) no_eye (\d) first (\d+) last (\d+) separation (\d+)$"
    found = [tuple(int(x) for x in m) for m in re.findall(pattern, run.stdout, re.MULTILINE)]
    assert [f[0] for f in found] == list(range(len(CASES))), run.stdout[-3000:]
    return found


@pytest.mark.parametrize("index", range(len(CASES)))
def test_scan_lands_on_the_rule(results, index):
    _, done, no_eye, first, last, separation = results[index]
    wanted = CASES[index][2]
    if wanted is None:
        assert (done, no_eye) == (0, 1)
    else:
        assert (done, no_eye) == (1, 0)
        assert (first, last, separation) == wanted
