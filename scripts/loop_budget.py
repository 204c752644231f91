#!/usr/bin/env python3
# ==============================================================================
# loop_budget.py -- timing-loop gains, register values and jitter budget
# ==============================================================================
"""Prints the timing loop's design figures as `name = value` lines.

The gains come from the exponential design equations of "Effects of
Transmitter Symbol Clock Jitter Upon Ground Receiver Performance", section
II.B. Exits non-zero when the reset values in rtl/rx_pkg.sv differ from the
register values computed here.
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import loop  # noqa: E402


def figures(package):
    design = loop.design()
    budget = loop.jitter_budget()
    resets = loop.rtl_resets(package)

    rows = [
        ("zeta", design["zeta"], "{:.3g}"),
        ("bl_t", design["bl_t"], "{:.3g}"),
        ("t_ns", design["t_s"] * 1e9, "{:.4f}"),
        ("b_l_khz", design["b_l_hz"] / 1e3, "{:.1f}"),
        ("f_n_khz", design["f_n_hz"] / 1e3, "{:.2f}"),
        ("omega_n_t", design["omega_n_t"], "{:.4e}"),
        ("alpha_ak", design["alpha_ak"], "{:.4e}"),
        ("beta_ak", design["beta_ak"], "{:.4e}"),
        ("dither_depth_steps", design["depth"], "{:d}"),
        ("dither_period_words", 2 * (2 * design["depth"] + 1), "{:d}"),
        ("transitions_per_word", design["transitions_per_word"], "{:.4f}"),
        ("detector_slope_per_transition", design["slope_per_transition"], "{:.5f}"),
        ("ak_votes_per_step", design["ak"], "{:.4f}"),
        ("kp_steps_per_vote", design["kp"], "{:.4e}"),
        ("ki_steps_per_vote", design["ki"], "{:.4e}"),
        ("kp_register", design["kp_register"], "{:d}"),
        ("ki_register", design["ki_register"], "{:d}"),
        ("kp_register_rtl", resets["KP_RESET"], "{:d}"),
        ("ki_register_rtl", resets["KI_RESET"], "{:d}"),
        ("ki_quantisation_pct", 100 * (design["ki_register"] / 2**loop.KI_FRACTION_BITS / design["ki"] - 1), "{:+.3f}"),
        ("kp_quantisation_pct", 100 * (design["kp_register"] / 2**loop.KP_FRACTION_BITS / design["kp"] - 1), "{:+.3f}"),
    ]

    # Frequency offset and the proportional slew
    drift = 300e-6 * loop.EDGES_PER_WORD * loop.STEPS_PER_UI
    slew = design["kp"] * design["transitions_per_word"]
    shift = resets["ACQ_SHIFT_RESET"]
    length = resets["ACQ_LENGTH_RESET"]
    rows += [
        ("drift_300ppm_steps_per_word", drift, "{:.4f}"),
        ("integral_limit_steps_per_word", loop.STEP_LIMIT, "{:.1f}"),
        ("proportional_slew_steps_per_word", slew, "{:.4f}"),
        ("acquisition_shift", shift, "{:d}"),
        ("acquisition_slew_steps_per_word", slew * 2**shift, "{:.3f}"),
        ("acquisition_words", shift * length, "{:d}"),
    ]

    # Word-level loop at +300 ppm, with and without acquisition
    words = shift * length + 4096
    tracked = loop.simulate(words, ppm=300, shift=shift, shift_length=length)
    untracked = loop.simulate(words, ppm=300, shift=0)
    rows += [
        ("sim_300ppm_peak_error_after_acquisition_steps", np.abs(tracked[shift * length:]).max(), "{:.2f}"),
        ("sim_300ppm_peak_error_without_acquisition_steps", np.abs(untracked).max(), "{:.1f}"),
    ]

    # Jitter budget at the tolerance tone
    response = loop.closed_loop(np.logspace(3, 7, 4001))
    band = np.array([4.7e3, 473e3])
    rows += [
        ("h_peaking_db", 20 * np.log10(np.abs(response).max()), "{:.3f}"),
        ("h_db_at_4k7", 20 * np.log10(np.abs(loop.closed_loop(band[0]))), "{:.3f}"),
        ("h_db_at_473k", 20 * np.log10(np.abs(loop.closed_loop(band[1]))), "{:.3f}"),
        ("error_transfer_at_473k", float(np.abs(loop.error_transfer(band[1]))), "{:.4f}"),
        ("tracking_error_ui", budget["tracking_ui"], "{:.4f}"),
        ("detector_range_ui", budget["detector_range_ui"], "{:.4f}"),
        ("detector_margin_ui", budget["detector_margin_ui"], "{:.4f}"),
        ("random_jitter_ui", budget["random_ui"], "{:.4f}"),
        ("interpolator_ui", budget["interpolator_ui"], "{:.4f}"),
        ("half_opening_linear_ui", budget["half_opening_linear_ui"], "{:.4f}"),
        ("half_opening_needed_ui", budget["half_opening_needed_ui"], "{:.4f}"),
    ]
    matches = (resets["KP_RESET"] == design["kp_register"]
               and resets["KI_RESET"] == design["ki_register"]
               and resets["DITHER_RESET"] == design["depth"])
    return rows, matches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--package", default=str(loop.RTL_PACKAGE), help="rx_pkg.sv to check")
    args = parser.parse_args(argv)
    try:
        rows, matches = figures(args.package)
    except loop.LoopError as error:
        print(f"loop_budget: {error}", file=sys.stderr)
        return 1
    for name, value, form in rows:
        print(f"{name} = {form.format(value)}")
    print(f"rtl_resets_match = {int(matches)}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"loop_budget_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0 if matches else 1


if __name__ == "__main__":
    sys.exit(main())
