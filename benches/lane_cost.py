#!/usr/bin/env python3
# ==============================================================================
# lane_cost.py -- reference and current lane side by side
# ==============================================================================
"""Lane cost against a reference lane.

Runs the reference commit's lane bench and this tree's lane bench at the
same time, each on its own blocks, and prints the CPU seconds per compared
bit of each transistor lane and their ratio. By hand:

    lane_cost.py --reference DIR [--corner tt] [--folder F] [--reuse F]
                 [--segments 2] [--report-only]

DIR is a plain copy of the reference commit (git archive). --reuse names
an earlier lane run at the corner whose characterisation the current lane
takes, so that only its transistor lane runs beside the reference.
"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import spice  # noqa: E402

ROOT = spice.ROOT
NAMES = ("reference", "current")
LANE_FIGURES = ("sch_prbs_errors", "sch_prbs_bits", "sch_eye_mv", "sch_eye_pin_mv", "sch_err_mismatches",
                "sch_edge_mismatches", "sch_summer_drift_mv", "sch_phase_offset_steps", "sch_lane_step_ps",
                "sch_lane_retries")


class CostError(RuntimeError):
    """A cost run that cannot give its figures."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def environment(folder, corner, tree):
    """Signoff-style variables: the corner header and one netlist of the
    tree's own leaf blocks, both written into the run's folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    netlist = folder / "netlist.sp"
    header.write_text(spice.header(corner))
    netlist.write_text("".join((Path(tree) / "spice" / f"{b}.sp").read_text() for b in spice.BLOCKS))
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(spice.corners()[corner]["vdd"])})
    return env


def start(tree, run_dir, env, log, args=()):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = dict(env, SIGNOFF_DIR=str(run_dir))
    out = open(log, "w")
    proc = subprocess.Popen([sys.executable, str(Path(tree) / "benches" / "lane.py"), *args],
                            cwd=tree, env=env, stdout=out, stderr=subprocess.STDOUT)
    return proc, out, time.monotonic()


def finish(run):
    """Exit code and wall seconds of one started bench."""
    proc, out, began = run
    code = proc.wait()
    out.close()
    return code, time.monotonic() - began


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def lane_figures(log):
    text = Path(log).read_text(errors="replace")
    fig = spice.figures(text)
    for name in ("sch_lane_cpu_s", "sch_prbs_bits"):
        if name not in fig:
            raise CostError(f"{log}: no {name}")
    return fig


def cost_figures(figs):
    """CPU seconds a compared bit of each lane and the current lane's over
    the reference's."""
    out = {}
    for name in NAMES:
        if name not in figs:
            raise CostError(f"no figures of the {name} lane")
        cpu, bits = figs[name]["sch_lane_cpu_s"], int(figs[name]["sch_prbs_bits"])
        if bits <= 0 or not cpu > 0:
            raise CostError(f"{name} lane: {cpu} CPU s over {bits} bits")
        out[f"{name}_lane_cpu_s"] = cpu
        out[f"{name}_bits"] = bits
        out[f"{name}_cpu_s_per_bit"] = cpu / bits
        for key in LANE_FIGURES:
            if key in figs[name]:
                out[f"{name}_{key}"] = figs[name][key]
    out["cost_ratio"] = out["current_cpu_s_per_bit"] / out["reference_cpu_s_per_bit"]
    return out


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference", required=True, help="plain copy of the reference commit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "work" / "lanecost" / "cost"))
    parser.add_argument("--reuse", default=None, help="earlier lane run whose characterisation the current lane takes")
    parser.add_argument("--segments", type=int, default=2, help="segments of the current lane, as in CI")
    parser.add_argument("--report-only", action="store_true", help="report the runs already in the folder")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trees = {"reference": Path(args.reference).resolve(), "current": ROOT}
    extra = {"reference": [], "current": ["--segments", str(args.segments)]}
    if args.reuse:
        extra["current"] += ["--reuse", str(Path(args.reuse).resolve())]

    # both benches at once, each on its own blocks
    before = os.times()
    codes, walls = {}, {}
    if not args.report_only:
        runs = {}
        for name in NAMES:
            env = environment(folder / name, args.corner, trees[name])
            runs[name] = start(trees[name], folder / name / "run", env, folder / name / "lane.log", extra[name])
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            ends = dict(zip(runs, pool.map(finish, runs.values())))
        codes = {name: ends[name][0] for name in runs}
        walls = {name: ends[name][1] for name in runs}

    fig = {}
    for name in codes:
        fig[f"{name}_exit"] = codes[name]
        fig[f"{name}_wall_s"] = walls[name]
    fig.update(cost_figures({name: lane_figures(folder / name / "lane.log") for name in NAMES}))
    if not args.report_only:
        after = os.times()
        fig["cost_bench_cpu_s"] = (after.children_user + after.children_system) \
            - (before.children_user + before.children_system)
    for name in fig:
        value = fig[name]
        print(f"{name} = {value:d}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")
    return 0 if all(c == 0 for c in codes.values()) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CostError, spice.SpiceError, OSError, KeyError) as exc:
        print(f"lane_cost: {exc}", file=sys.stderr)
        sys.exit(1)
