# ==============================================================================
# test_spice.py -- run-log checks and raw-file reading
# ==============================================================================
import numpy as np
import pytest

from rajolo import spice


GOOD = "Circuit: x\nTotal analysis time (seconds) = 1.0\n"


def test_clean_log_passes():
    spice.check_log(GOOD, 0)


@pytest.mark.parametrize("line", [
    "Error: measure  tq  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 3e-08",
    "run simulation(s) aborted",
    " .meas tran tq when v(a0)=0.35 rise=1 failed!",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
])
def test_bad_lines_fail(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(GOOD + line + "\n", 0)


def test_recovered_gmin_stepping_passes():
    spice.check_log("Warning: Dynamic gmin stepping failed\n" + GOOD, 0)


def test_exit_code_and_missing_analysis_fail():
    with pytest.raises(spice.SpiceError):
        spice.check_log(GOOD, 1)
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: x\n", 0)


def test_figures_and_non_finite():
    assert spice.figures("a = 1.5\nb= -2e-3\nStack = 0\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(spice.SpiceError):
        spice.figures("a = nan\n")


def _raw(names, rows):
    head = "Title: t\nPlotname: Transient\nFlags: real\n"
    head += f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
    head += "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names))
    return head.encode() + b"Binary:\n" + np.asarray(rows, dtype=np.float64).tobytes()


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]]))
    w = spice.read_raw(path)
    assert list(w["time"]) == [0.0, 1e-12]
    assert list(w["v(a)"]) == [1.0, 2.0]


def test_read_raw_rejects_garbled(tmp_path):
    path = tmp_path / "b.raw"
    path.write_bytes(_raw(["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])[:-8])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)
    path.write_bytes(b"not a raw file")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_header_of_an_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.header("nokit")
