# ==============================================================================
# test_loop_budget.py -- known answers for the timing-loop design
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rajolo import loop
from rajolo.loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "loop_budget.py"


# ------------------------------------------------------------------------------
# Design equations
# ------------------------------------------------------------------------------
def test_design_figures_at_zeta_5():
    d = loop.design()
    assert d["omega_n_t"] == pytest.approx(3.960e-4, rel=1e-3)
    assert d["alpha_ak"] == pytest.approx(3.953e-3, rel=1e-3)
    assert d["beta_ak"] == pytest.approx(1.565e-7, rel=1e-3)
    assert d["ak"] == pytest.approx(0.597, rel=2e-3)
    assert d["kp"] == pytest.approx(6.62e-3, rel=2e-3)
    assert d["ki"] == pytest.approx(2.62e-7, rel=2e-3)
    assert d["f_n_hz"] == pytest.approx(47.3e3, rel=2e-3)
    assert d["b_l_hz"] == pytest.approx(750e3)


def test_beta_takes_cosh_above_critical_damping():
    # The poles of the digital loop must sit at exp(s*T) of the analog loop,
    # s = omega_n*(-zeta +- sqrt(zeta^2 - 1)); a cosine in place of the cosh
    # moves beta*A*K by about 7.5e-6 and the poles with it.
    alpha_ak, beta_ak, wt = loop.coefficients(5.0, 0.001)
    poles = np.sort(loop.discrete_poles(alpha_ak, beta_ak).real)
    root = np.sqrt(25 - 1)
    wanted = np.sort(np.exp(wt * np.array([-5 - root, -5 + root])))
    assert poles == pytest.approx(wanted, rel=1e-9)
    cosine = 1 + np.exp(-10 * wt) - 2 * np.exp(-5 * wt) * np.cos(wt * root)
    assert abs(beta_ak - cosine) > 1e-6


def test_underdamped_poles_match_the_analog_loop():
    alpha_ak, beta_ak, wt = loop.coefficients(0.4, 0.001)
    poles = loop.discrete_poles(alpha_ak, beta_ak)
    wanted = np.exp(wt * (-0.4 + 1j * np.sqrt(1 - 0.16)))
    assert np.max(poles.imag) == pytest.approx(wanted.imag, rel=1e-9)
    assert poles.real[0] == pytest.approx(wanted.real, rel=1e-12)


def test_bad_design_inputs_fail():
    with pytest.raises(LoopError):
        loop.natural_frequency_t(0.0, 0.001)
    with pytest.raises(LoopError):
        loop.coefficients(5.0, -0.001)


# ------------------------------------------------------------------------------
# Dither and detector gain
# ------------------------------------------------------------------------------
def test_dither_visits_every_offset_equally():
    offsets = loop.dither_sequence(13)
    assert offsets.size == 54
    assert list(offsets[:28]) == list(range(-13, 14)) + [13]
    assert list(offsets[28:]) == list(range(12, -14, -1))
    values, counts = np.unique(offsets, return_counts=True)
    assert list(values) == list(range(-13, 14))
    assert set(counts) == {2}
    assert np.all(np.abs(np.diff(loop.dither_sequence(13, 200))) <= 1)


def test_slope_follows_the_sequence():
    assert loop.detector_slope(loop.dither_sequence(13)) == pytest.approx(2 / 27)
    # A triangle that turns without holding weights its ends half as much
    plain = np.concatenate([np.arange(-13, 13), np.arange(13, -13, -1)])
    assert loop.detector_slope(plain) == pytest.approx(1 / 13)
    assert loop.design(offsets=plain)["ak"] == pytest.approx(0.620, rel=2e-3)


def test_detector_votes_have_the_loop_sign():
    # Edge clock late (positive error) gives late votes, which lower the phase
    votes = loop.detector_characteristic(loop.dither_sequence(13), [-20, -1, 0, 1, 20])
    assert votes == pytest.approx([1, 2 / 27, 0, -2 / 27, -1])


def test_prbs7_transition_density():
    assert loop.transitions_per_word() == pytest.approx(16 * 64 / 127)
    assert loop.transitions_per_word([0, 1] * 8) == pytest.approx(16)
    with pytest.raises(LoopError):
        loop.transitions_per_word([1])


def test_depth_out_of_register_range_fails():
    with pytest.raises(LoopError):
        loop.dither_sequence(32)
    with pytest.raises(LoopError):
        loop.detector_slope([])


# ------------------------------------------------------------------------------
# Closed loop and jitter budget
# ------------------------------------------------------------------------------
def test_closed_loop_known_points():
    f_n = loop.natural_frequency()
    assert loop.closed_loop(0.0)[()] == pytest.approx(1.0)
    assert abs(loop.closed_loop(f_n)) == pytest.approx(np.sqrt(101) / 10)
    # At ten times F_n the error transfer is x^2 / |1 - x^2 + j 2 zeta x|
    assert abs(loop.error_transfer(10 * f_n)) == pytest.approx(100 / np.hypot(99, 100))
    f = np.logspace(3, 7, 4001)
    assert 20 * np.log10(np.abs(loop.closed_loop(f)).max()) < 0.25


def test_tracking_error_at_the_tolerance_tone():
    assert loop.tracking_error_ui(0.2, 473e3) == pytest.approx(0.142, abs=1e-3)
    assert loop.tracking_error_ui(0.4, 473e3) == pytest.approx(0.284, abs=2e-3)


def test_jitter_budget_adds_up():
    budget = loop.jitter_budget()
    assert budget["random_ui"] == pytest.approx(0.0844, abs=5e-4)
    assert budget["detector_range_ui"] == pytest.approx(13 / 64)
    assert budget["half_opening_needed_ui"] == pytest.approx(0.268, abs=1e-3)
    assert budget["half_opening_needed_ui"] <= 0.27


def test_timing_ber_known_answers():
    sigma = 0.012
    assert loop.timing_ber(7.034 * sigma, 0.0, sigma) == pytest.approx(1e-12, rel=0.02)
    # A tracking error can only raise the rate
    assert loop.timing_ber(0.1, 0.05, sigma) > loop.timing_ber(0.1, 0.0, sigma)
    with pytest.raises(LoopError):
        loop.timing_ber(0.0, 0.0, sigma)
    with pytest.raises(LoopError):
        loop.q_factor(0.7)


# ------------------------------------------------------------------------------
# Word-level loop
# ------------------------------------------------------------------------------
def test_loop_pulls_in_a_static_error():
    errors = loop.simulate(4000, start_error=20.0, shift=0)
    assert abs(errors[0]) == pytest.approx(20.0)
    assert np.abs(errors[-500:]).max() < 2.0


@pytest.mark.parametrize("ppm", [300, -300])
def test_acquisition_at_reset_values_holds_300_ppm(ppm):
    resets = loop.rtl_resets()
    shift, length = resets["ACQ_SHIFT_RESET"], resets["ACQ_LENGTH_RESET"]
    tracked = loop.simulate(shift * length + 4000, ppm=ppm, shift=shift, shift_length=length)
    assert np.abs(tracked[shift * length:]).max() < 3.0


def test_design_gains_alone_slip_at_300_ppm():
    untracked = loop.simulate(12000, ppm=300, shift=0)
    assert np.abs(untracked).max() > 100.0


# ------------------------------------------------------------------------------
# RTL reset values
# ------------------------------------------------------------------------------
def test_rtl_resets_hold_the_script_values():
    resets = loop.rtl_resets()
    d = loop.design()
    assert resets["KP_RESET"] == d["kp_register"] == 6939
    assert resets["KI_RESET"] == d["ki_register"] == 1126
    assert resets["DITHER_RESET"] == d["depth"]
    assert resets["SEPARATION_RESET"] == 32
    assert 1 <= resets["ACQ_SHIFT_RESET"] <= 7


def test_missing_or_garbled_package_fails(tmp_path):
    with pytest.raises(LoopError):
        loop.rtl_resets(tmp_path / "absent.sv")
    garbled = tmp_path / "rx_pkg.sv"
    garbled.write_text(loop.RTL_PACKAGE.read_text().replace("KP_RESET", "KP_RSET"))
    with pytest.raises(LoopError):
        loop.rtl_resets(garbled)


def test_script_prints_figures_and_fails_on_a_wrong_reset(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["kp_steps_per_vote"]) == pytest.approx(6.62e-3, rel=2e-3)
    assert int(lines["rtl_resets_match"]) == 1

    wrong = tmp_path / "rx_pkg.sv"
    wrong.write_text(loop.RTL_PACKAGE.read_text().replace("16'd6939", "16'd13878"))
    run = subprocess.run([sys.executable, str(SCRIPT), "--package", str(wrong)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "rtl_resets_match = 0" in run.stdout
