# ==============================================================================
# test_clock_curve.py -- code-to-phase reading of the two-part R4 sweep
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "clock"))

import clock_bench  # noqa: E402
import pi_sweep  # noqa: E402
from rajolo import spice  # noqa: E402

VDD = 0.7
CYCLE = clock_bench.CYCLE


def phase_of(code):
    """A made-up curve: one LSB a code plus a bow, never a whole cycle."""
    return (code * clock_bench.LSB + 3e-12 * np.sin(2 * np.pi * code / 128)) % CYCLE


def square(t, edges, width):
    """Logic-level wave with rising edges at the given instants."""
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + width)] = VDD
    return v


def waves_for(words):
    """ci and sp of one part: each word's code takes effect at its ld fall."""
    _, falls, _ = pi_sweep.timing(words)
    stop = pi_sweep.stop_time(falls)
    t = np.arange(0.0, stop, 0.5e-12)
    ci_edges = np.arange(20e-12, stop, CYCLE)
    sp_edges = []
    for k, (code, _) in enumerate(words):
        end = falls[k + 1] if k + 1 < len(words) else stop
        start = falls[k]
        sp_edges += [e + phase_of(code) for e in ci_edges if start <= e + phase_of(code) < end - 5e-12]
    return {"time": t, "v(ci)": square(t, ci_edges, CYCLE / 2), "v(sp)": square(t, sp_edges, CYCLE / 4)}


@pytest.fixture
def sweep(monkeypatch, tmp_path):
    pieces = pi_sweep.parts(pi_sweep.plan())
    for k in range(len(pieces)):
        (tmp_path / f"part{k}").mkdir()
    table = {str(tmp_path / f"part{k}" / "pi_sweep.raw"): waves_for(words) for k, words in enumerate(pieces)}
    monkeypatch.setattr(spice, "read_raw", lambda path: table[str(path)])
    return tmp_path


def test_phases_follow_the_whole_plan_in_order(sweep):
    codes, phases = clock_bench.sweep_phases(sweep, VDD)
    assert codes == [code for code, _ in pi_sweep.plan()]
    expected = np.array([phase_of(c) for c in codes])
    assert np.max(np.abs(phases - expected)) < 0.6e-12      # 0.5 ps sample grid


def test_missing_part_fails(tmp_path):
    with pytest.raises((spice.SpiceError, OSError)):
        clock_bench.sweep_phases(tmp_path, VDD)
