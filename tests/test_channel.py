# ==============================================================================
# test_channel.py -- channel loss, pulse response and netlist checks
# ==============================================================================
import importlib.util
import shutil

import numpy as np
import pytest

from rajolo import channel, spice

RUNS = spice.ROOT / "build" / "work" / "channel" / "pytest"

LOSS_DB = 15.0
LOSS_TOLERANCE_DB = 0.5
PEAK_TOLERANCE = 0.03
TIME_TOLERANCE = 3e-12
RMS_TOLERANCE = 0.02
MATCH_DB = 0.3
MATCH_BAND = (10e6, 12e9)
AMPLITUDE = 0.5


def _generator():
    path = spice.ROOT / "scripts" / "channel_gen.py"
    spec = importlib.util.spec_from_file_location("channel_gen", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def ac_run():
    return channel.spice_sdd21(RUNS / "ac")


@pytest.fixture(scope="module")
def tran_run():
    return channel.spice_pulse(RUNS / "tran", amplitude=AMPLITUDE)


def _within(t, reference, other):
    ratio, shift, rms = channel.compare_pulses(t, reference, other)
    return abs(ratio) < PEAK_TOLERANCE and abs(shift) < TIME_TOLERANCE and rms < RMS_TOLERANCE


# ------------------------------------------------------------------------------
# Loss
# ------------------------------------------------------------------------------
def test_loss_at_6ghz(ac_run):
    f, h = ac_run
    i = int(np.argmin(abs(f - 6e9)))
    assert f[i] == pytest.approx(6e9, rel=1e-6)
    loss = -20 * np.log10(abs(h[i]))
    assert abs(loss - LOSS_DB) <= LOSS_TOLERANCE_DB, f"ngspice loss {loss:.3f} dB"

    analytic = -20 * np.log10(abs(channel.sdd21(np.array([6e9]))[0]))
    assert abs(analytic - LOSS_DB) <= LOSS_TOLERANCE_DB, f"analytic loss {analytic:.3f} dB"


def test_analytic_matches_ngspice(ac_run):
    f, h = ac_run
    band = (f >= MATCH_BAND[0]) & (f <= MATCH_BAND[1])
    error = 20 * np.log10(np.abs(channel.sdd21(f[band]) / h[band]))
    worst = int(np.argmax(abs(error)))
    assert abs(error[worst]) <= MATCH_DB, \
        f"{error[worst]:.3f} dB at {f[band][worst] / 1e9:.2f} GHz"


def test_ladder_model_matches_netlist(ac_run):
    # The Python ladder and the written netlist must agree to rounding, up
    # to 20 GHz, or the generator has written something else.
    f, h = ac_run
    error = 20 * np.log10(np.abs(channel.fit_ladder().sdd21(f) / h))
    assert np.abs(error).max() < 0.01


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
def test_pulse_matches_ac(ac_run, tran_run):
    f, h = ac_run
    t, y = tran_run
    _, reference = channel.pulse_response(f[0], h, AMPLITUDE, centre=channel.pulse_centre())
    reference = reference[:len(t)]
    ratio, shift, rms = channel.compare_pulses(t, reference, y)
    assert abs(ratio) < PEAK_TOLERANCE, f"peak off by {ratio:.2%}"
    assert abs(shift) < TIME_TOLERANCE, f"peak moved by {shift * 1e12:.2f} ps"
    assert rms < RMS_TOLERANCE, f"RMS error {rms:.2%} of the peak"


def test_pulse_matches_trace(ac_run, tran_run):
    f, _ = ac_run
    t, y = tran_run
    _, reference = channel.pulse_response(f[0], channel.sdd21(f), AMPLITUDE,
                                          centre=channel.pulse_centre())
    reference = reference[:len(t)]
    ratio, shift, rms = channel.compare_pulses(t, reference, y)
    assert abs(ratio) < PEAK_TOLERANCE, f"peak off by {ratio:.2%}"
    assert abs(shift) < TIME_TOLERANCE, f"peak moved by {shift * 1e12:.2f} ps"
    assert rms < RMS_TOLERANCE, f"RMS error {rms:.2%} of the peak"


def test_pulse_limits_catch_scale_and_shift(tran_run):
    t, y = tran_run
    shifted = np.interp(t - channel.UI, t, y, left=0.0)
    assert _within(t, y, y)
    assert not _within(t, y, 2 * y)
    assert not _within(t, y, 0.5 * y)
    assert not _within(t, y, shifted)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _tokens(text):
    return [word.split("=")[-1] for word in text.split()]


def test_netlist_is_current():
    # Values are compared to 1e-4, so a change in the last printed digit from
    # another numerical library build does not fail the test.
    written = _tokens(channel.NETLIST.read_text())
    fresh = _tokens(_generator().render())
    assert len(written) == len(fresh), "spice/channel.sp differs from the generator output"
    for old, new in zip(written, fresh):
        try:
            same = float(old) == pytest.approx(float(new), rel=1e-4)
        except ValueError:
            same = old == new
        assert same, f"spice/channel.sp differs from the generator output at '{old}'"


def _garbled(name, text):
    folder = RUNS / "garbled"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


VARIANTS = ("empty", "truncated", "bad_value", "nan_value", "bad_ports", "hand_made")


def _variant(name):
    text = channel.NETLIST.read_text()
    lines = text.splitlines(keepends=True)
    if name == "empty":
        return ""
    if name == "truncated":
        return "".join(lines[:len(lines) // 2])
    if name == "bad_ports":
        return text.replace(".subckt channel inp inn outp outn", ".subckt channel inp outp inn outn")
    if name == "hand_made":
        return "".join(lines[6:])
    value = {"bad_value": "1.2e-1x", "nan_value": "nan"}[name]
    row = next(i for i, line in enumerate(lines) if line.startswith("Rsp5 "))
    lines[row] = lines[row].rsplit(None, 1)[0] + f" {value}\n"
    return "".join(lines)


def test_missing_netlist_fails():
    with pytest.raises(channel.ChannelError):
        channel.netlist(RUNS / "no_such_channel.sp")
    with pytest.raises(channel.ChannelError):
        channel.spice_sdd21(RUNS / "missing", RUNS / "no_such_channel.sp")


@pytest.mark.parametrize("name", VARIANTS)
def test_garbled_netlist_fails(name):
    path = _garbled(name, _variant(name))
    with pytest.raises(channel.ChannelError):
        channel.netlist(path)


def test_garbled_netlist_stops_ngspice():
    # Past the loader, ngspice itself must reject a cut-off file.
    path = _garbled("truncated", _variant("truncated"))
    folder = RUNS / "garbled_run"
    shutil.rmtree(folder, ignore_errors=True)
    with pytest.raises(spice.SpiceError):
        spice.run(channel.ac_deck(path), folder, "ac")
