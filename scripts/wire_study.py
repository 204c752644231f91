#!/usr/bin/env python3
# ==============================================================================
# wire_study.py -- margin scans at 1x and 2x DFE wire loads
# ==============================================================================
"""Plot the lane's margin scans with the summer and data slicers at 1x and
2x wire loads, and print the figures that the study compares.

Usage: wire_study.py BASE_FOLDER DOUBLE_FOLDER [--plot PNG]

Each folder is a finished lane bench run (its command.log, or lane.log, and
the eye.csv that the lane writes beside eye.png).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajolo import spice  # noqa: E402

FIGURES = ("sch_eye_mv", "sch_eye_input_mv", "sch_eye_pin_mv", "sch_dfe_loop_ps",
           "sch_phase_offset_steps", "sch_prbs_errors", "sch_prbs_bits")
COLUMNS = ("offset_ps", "even_mvppd", "odd_mvppd")


class StudyError(RuntimeError):
    """A lane run folder that the study cannot read."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_scan(path):
    """Offsets and even and odd eye heights of a lane's eye.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no margin scan")
    lines = [x for x in path.read_text().splitlines() if x and not x.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise StudyError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        rows = np.array([[float(v) for v in x.split(",")] for x in lines[1:]])
    except ValueError as exc:
        raise StudyError(f"{path}: {exc}") from exc
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 3:
        raise StudyError(f"{path}: a scan needs at least 3 rows of 3 values")
    if not np.all(np.diff(rows[:, 0]) > 0):
        raise StudyError(f"{path}: offsets do not increase")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def read_figures(folder):
    """The study's figures from the lane's printed output."""
    folder = Path(folder)
    for name in ("command.log", "lane.log"):
        if (folder / name).is_file():
            fig = spice.figures((folder / name).read_text())
            break
    else:
        raise StudyError(f"{folder}: no command.log or lane.log")
    missing = [name for name in FIGURES if name not in fig]
    if missing:
        raise StudyError(f"{folder}: no figure " + ", ".join(missing))
    return {name: fig[name] for name in FIGURES}


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(scans, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 3.2), dpi=90)
    for (label, (offsets, even, odd)), colour in zip(scans.items(), ("tab:blue", "tab:red")):
        ax.plot(offsets, even, color=colour, lw=1.2, label=f"{label}, even")
        ax.plot(offsets, odd, color=colour, lw=1.2, ls="--", label=f"{label}, odd")
    ax.axhline(35, color="k", lw=0.8, ls=":", label="35 mVppd")
    ax.axvline(0, color="k", lw=0.8)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("sampling offset (ps)")
    ax.set_ylabel("eye height (mVppd)")
    ax.set_title("Summer eye against sampling offset, schematic lane at ss", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("base")
    parser.add_argument("double")
    parser.add_argument("--plot", default=None)
    args = parser.parse_args(argv)
    try:
        runs = {"1x wires": Path(args.base), "2x wires": Path(args.double)}
        figures = {label: read_figures(folder) for label, folder in runs.items()}
        scans = {label: read_scan(folder / "eye.csv") for label, folder in runs.items()}
    except StudyError as exc:
        print(f"wire_study: {exc}", file=sys.stderr)
        return 1
    print(f"{'figure':<26}" + "".join(f"{label:>12}" for label in runs))
    for name in FIGURES:
        print(f"{name:<26}" + "".join(f"{figures[label][name]:>12.4g}" for label in runs))
    if args.plot:
        plot(scans, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
