#!/usr/bin/env python3
# ==============================================================================
# lane_cost.py -- reference and current lane side by side
# ==============================================================================
"""Lane cost against a reference lane.

Runs the reference commit's lane bench and this tree's lane bench at the
same time on the same block netlists, prints the CPU seconds per compared
bit of each and their ratio, then compares the two first segments on the
bits they share. By hand:

    lane_cost.py --reference DIR [--blocks DIR] [--corner tt] [--folder F] [--report-only]

DIR is a plain copy of the reference commit (git archive). --blocks names
the tree whose spice/, benches/*.cir, codes/ and signoff/ both runs use;
by default this tree.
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
sys.path.insert(0, str(Path(__file__).resolve().parent))

from rajolo import measure, spice  # noqa: E402
import lane  # noqa: E402

ROOT = spice.ROOT
CLOCK_NODES = ("ckdp", "ckdn", "ckxp", "ckxn", "clk_word", "clk_logic")
SUMMERS = (("s0", "ckdp"), ("s1", "ckdn"))


class CostError(RuntimeError):
    """A cost run that cannot give its figures."""


# ------------------------------------------------------------------------------
# Run trees
# ------------------------------------------------------------------------------
def make_tree(folder, lane_root, blocks):
    """A run tree with the lane bench and rajolo of lane_root, and the
    blocks, bench decks, codes and limits of blocks."""
    tree = Path(folder)
    if tree.exists():
        shutil.rmtree(tree)
    (tree / "benches").mkdir(parents=True)
    shutil.copy2(Path(lane_root) / "benches" / "lane.py", tree / "benches" / "lane.py")
    shutil.copytree(Path(lane_root) / "rajolo", tree / "rajolo",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("spice", "codes", "signoff"):
        (tree / name).symlink_to(Path(blocks).resolve() / name)
    for deck in sorted((Path(blocks) / "benches").glob("*.cir")):
        (tree / "benches" / deck.name).symlink_to(deck.resolve())
    return tree


def environment(folder, corner, blocks):
    """Signoff-style variables: the corner header and one netlist of the
    leaf blocks, both written into the cost folder."""
    header = Path(folder) / "header.sp"
    netlist = Path(folder) / "netlist.sp"
    header.write_text(spice.header(corner))
    netlist.write_text("".join((Path(blocks) / "spice" / f"{b}.sp").read_text() for b in spice.BLOCKS))
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(spice.corners()[corner]["vdd"])})
    return env


def start(tree, run_dir, env, log):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = dict(env, SIGNOFF_DIR=str(run_dir))
    out = open(log, "w")
    proc = subprocess.Popen([sys.executable, str(Path(tree) / "benches" / "lane.py")],
                            cwd=tree, env=env, stdout=out, stderr=subprocess.STDOUT)
    return proc, out, time.monotonic()


def finish(run):
    """Exit code and wall seconds of one started bench."""
    proc, out, began = run
    code = proc.wait()
    out.close()
    return code, time.monotonic() - began


def lane_figures(log):
    text = Path(log).read_text(errors="replace")
    fig = spice.figures(text)
    for name in ("sch_lane_cpu_s", "sch_prbs_bits", "sch_aperture_ps"):
        if name not in fig:
            raise CostError(f"{log}: no {name}")
    return fig


# ------------------------------------------------------------------------------
# Same bits
# ------------------------------------------------------------------------------
def common_window(reference, run):
    """From two words after the first compared bit reaches the receiver to
    the last bit that the shorter run sends; after it that run's
    transmitter holds its level while the other sends on."""
    first = lane.TX_START + lane.channel_delay() + lane.SETTLE_BITS * measure.UI + 2 * lane.bench.WORD
    end = min(reference["time"][-1], run["time"][-1]) - lane.TAIL
    if end <= first:
        raise CostError("the runs share no compared bits")
    return first, end


def same_bits(reference, run, vdd, aperture_ref, aperture_run):
    """Clock crossings, summer samples, eyes and words of two runs of the
    same bits, inside their common window."""
    first, end = common_window(reference, run)
    out = {}
    shifts = []
    for node in CLOCK_NODES:
        worst, _ = measure.crossing_shift(reference["time"], lane.vector(reference, node),
                                          run["time"], lane.vector(run, node), vdd / 2, first, end)
        out[f"{node}_shift_ps"] = worst * 1e12
        shifts.append(abs(worst))
    out["clock_shift_ps"] = max(shifts) * 1e12

    deltas, eyes_ref, eyes_run = [], [], []
    for summer, clock in SUMMERS:
        t_ref = measure.crossings(reference["time"], lane.vector(reference, clock), vdd / 2) + aperture_ref
        t_run = measure.crossings(run["time"], lane.vector(run, clock), vdd / 2) + aperture_run
        t_ref, t_run = measure.paired(t_ref, t_run, first, end)
        v_ref = measure.sample(reference["time"], lane.vector(reference, f"{summer}p")
                               - lane.vector(reference, f"{summer}n"), t_ref)
        v_run = measure.sample(run["time"], lane.vector(run, f"{summer}p") - lane.vector(run, f"{summer}n"), t_run)
        bits = (v_ref > 0).astype(np.int8)
        deltas.append(float(np.max(np.abs(v_run - v_ref))))
        eyes_ref.append(measure.eye_height(v_ref, bits))
        eyes_run.append(measure.eye_height(v_run, bits))
        out[f"{summer}_samples"] = int(t_ref.size)
    out["summer_sample_shift_mv"] = 1e3 * max(deltas)
    out["eye_reference_mv"] = 1e3 * measure.worst(eyes_ref)
    out["eye_run_mv"] = 1e3 * measure.worst(eyes_run)

    strobes = measure.crossings(reference["time"], lane.vector(reference, "clk_word"), vdd / 2)
    strobes = strobes[(strobes > first) & (strobes < end)]
    for name in lane.WORD_NAMES:
        a = measure.word_stream(reference["time"], [lane.vector(reference, f"{name}{i}") for i in range(8)],
                                strobes, vdd)
        b = measure.word_stream(run["time"], [lane.vector(run, f"{name}{i}") for i in range(8)], strobes, vdd)
        out[f"{name}_bits_differing"] = int(np.count_nonzero(a != b))
        out[f"{name}_bits_read"] = int(a.size)
    return out


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference", required=True, help="plain copy of the reference commit")
    parser.add_argument("--blocks", default=str(ROOT), help="tree of the blocks both runs use")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "work" / "lanecost" / "cost"))
    parser.add_argument("--report-only", action="store_true", help="report the runs already in the folder")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corners()[args.corner]["vdd"]
    env = environment(folder, args.corner, args.blocks)

    # both benches at once, three ngspice runs at most
    before = os.times()
    names = ("reference", "current")
    codes, walls = {}, {}
    if not args.report_only:
        runs = {}
        for name, lane_root in zip(names, (args.reference, ROOT)):
            tree = make_tree(folder / name / "tree", lane_root, args.blocks)
            runs[name] = start(tree, folder / name / "run", env, folder / name / "lane.log")
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            ends = dict(zip(runs, pool.map(finish, runs.values())))
        codes = {name: ends[name][0] for name in runs}
        walls = {name: ends[name][1] for name in runs}

    figs = {name: lane_figures(folder / name / "lane.log") for name in names}
    fig = {}
    for name in names:
        if name in codes:
            fig[f"{name}_exit"] = codes[name]
            fig[f"{name}_wall_s"] = walls[name]
        fig[f"{name}_lane_cpu_s"] = figs[name]["sch_lane_cpu_s"]
        fig[f"{name}_bits"] = int(figs[name]["sch_prbs_bits"])
        fig[f"{name}_cpu_s_per_bit"] = lane.cost_per_bit(figs[name]["sch_lane_cpu_s"], figs[name]["sch_prbs_bits"])
        for key in ("sch_prbs_errors", "sch_eye_mv", "sch_err_mismatches", "sch_edge_mismatches",
                    "sch_summer_drift_mv", "sch_phase_offset_steps"):
            if key in figs[name]:
                fig[f"{name}_{key}"] = figs[name][key]
    fig["cost_ratio"] = fig["current_cpu_s_per_bit"] / fig["reference_cpu_s_per_bit"]

    raws = {name: spice.read_raw(folder / name / "run" / "segment0" / "lane.raw") for name in names}
    shared = same_bits(raws["reference"], raws["current"], vdd,
                       figs["reference"]["sch_aperture_ps"] * 1e-12, figs["current"]["sch_aperture_ps"] * 1e-12)
    fig.update({f"same_bits_{k}": v for k, v in shared.items()})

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
    except (CostError, lane.LaneError, spice.SpiceError, measure.MeasureError, OSError, KeyError) as exc:
        print(f"lane_cost: {exc}", file=sys.stderr)
        sys.exit(1)
