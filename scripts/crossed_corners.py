#!/usr/bin/env python3
# ==============================================================================
# crossed_corners.py -- block benches at the crossed corners
# ==============================================================================
"""Run each block's shortest bench at the crossed corners and judge it.

    crossed_corners.py [--corners NAME ...] [--benches NAME ...] [--jobs N]
                       [--folder DIR]
    crossed_corners.py --table DIR ...

Exit status 0 when every bench ran and every judged figure met its limit,
1 when a bench could not run or a judged figure is missing, 3 when every
bench ran but a figure missed its limit.
"""

import argparse
import copy
import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rajolo import spice  # noqa: E402

BENCHES_DIR = ROOT / "benches"
DEFAULT_FOLDER = ROOT / "build" / "work" / "corners"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Each crossing is a locked corner's header with overrides, so the locked
# file needs no new corner.
CROSSINGS = {
    "ss_cold":    ("ss", {"temp": 0}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 100}),
    "ss_rc_low":  ("ss", {"rscale": 0.85, "cscale": 0.85}),
    "ff_rc_high": ("ff", {"rscale": 1.15, "cscale": 1.15}),
}
NEAREST = {name: base for name, (base, _) in CROSSINGS.items()}


class CrossError(RuntimeError):
    """A bench that could not run or a report that could not be read."""


def corner_table(locked):
    """The locked corners with the crossings added, in the same form."""
    table = dict(locked)
    for name, (base, overrides) in CROSSINGS.items():
        if base not in locked:
            raise CrossError(f"crossing {name} is built on {base}, which is not a locked corner")
        entry = copy.deepcopy(locked[base])
        entry["name"] = name
        params = dict(entry.get("params", {}))
        for key, value in overrides.items():
            if key in ("vdd", "temp"):
                entry[key] = value
            elif key in params:
                params[key] = value
            else:
                raise CrossError(f"crossing {name} sets {key}, which {base} does not carry")
        entry["params"] = params
        table[name] = entry
    return table


def install():
    """Make every spice.corners() look-up, header() included, see the crossings."""
    locked = spice.corners
    table = corner_table(locked())
    spice.corners = lambda: copy.deepcopy(table)
    return table


# ------------------------------------------------------------------------------
# Benches, run inside a child process
# ------------------------------------------------------------------------------
def load(relative):
    path = BENCHES_DIR / relative
    if not path.exists():
        raise CrossError(f"{path} is missing")
    name = "crossed_" + path.stem
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def redirect(module, attribute, folder):
    if not hasattr(module, attribute):
        raise CrossError(f"{module.__file__} has no {attribute} to point at the run folder")
    setattr(module, attribute, folder)


def child_frontend(corner, folder):
    module = load("frontend/run_frontend.py")
    redirect(module, "WORK", folder)
    module.main([corner])
    return 0


def child_summer(corner, folder):
    module = load("summer.py")
    return module.main([corner, "--folder", str(folder)])


def child_review(which):
    def run(corner, folder):
        module = load("review.py")

        def place(name, corner_name):
            path = folder / f"{name}_{corner_name}"
            path.mkdir(parents=True, exist_ok=True)
            return path

        redirect(module, "folder", place)
        return module.main(["review.py", which, corner])
    return run


def child_slicer(corner, folder):
    module = load("dfe/dfe_char.py")
    redirect(module, "RUNS", folder)
    return module.main(["--only", "slicer", "--only", "trim", corner])


def child_clock(corner, folder):
    module = load("clock/clock_bench.py")
    redirect(module, "WORK", folder)
    return module.main(["clock_bench.py", corner])


def child_deser(corner, folder):
    module = load("deser/deser_tb.py")
    redirect(module, "RUNS", folder)
    module.VDD[corner] = spice.corners()[corner]["vdd"]
    sys.argv = ["deser_tb.py", "check", corner]
    module.main()
    return 0


R4_PREFIX_WORDS = 53


def child_r4_prefix(corner, folder):
    """The first words of R4's plan, one deck: codes 0 to 31 one a word, then
    the 31 to 32 boundary crossed both ways at every offset."""
    module = load("pi_sweep.py")
    words = module.plan()[:R4_PREFIX_WORDS]
    vdd = spice.corners()[corner]["vdd"]
    waves, _ = module.run(corner, folder, words=words)
    found = module.figures(waves, vdd, words)
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ps") else f"{name} = {value}")
    return 0


CHILDREN = {
    "frontend": child_frontend,
    "summer": child_summer,
    "r5": child_review("r5"),
    "r8": child_review("r8"),
    "slicer": child_slicer,
    "clock": child_clock,
    "deser": child_deser,
    "r4_prefix": child_r4_prefix,
}
DEFAULT_BENCHES = ("frontend", "summer", "r5", "r8", "slicer", "clock", "deser")


def child(bench, corner, folder):
    install()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return CHILDREN[bench](corner, folder)


# ------------------------------------------------------------------------------
# Reading the reports
# ------------------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise CrossError(f"{where}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise CrossError(f"{where}: {text} is not finite")
    return value


def name_value_figures(text):
    """Figures printed as 'name = number'."""
    try:
        return spice.figures(text)
    except spice.SpiceError as error:
        raise CrossError(str(error)) from error


def frontend_figures(results, corner):
    """Figures of run_frontend.py's results.json for one corner."""
    if corner not in results:
        raise CrossError(f"frontend results hold no corner {corner}")
    entry = results[corner]
    try:
        codes = entry["ac"]["codes"]
        cal = entry["cal"]
        supply = entry["supply"]
        if [row["code"] for row in codes] != list(range(8)):
            raise CrossError("frontend results do not hold boost codes 0 to 7")
        out = {
            "fe_stage1_peaking_max_db": max(row["stage1"]["peaking_db"] for row in codes),
            "fe_stage1_peaking_min_db": min(row["stage1"]["peaking_db"] for row in codes),
            "fe_cascade_dc_gain": codes[0]["cascade"]["dc"],
            "fe_stage2_g6_max": max(row["stage2_g6"] for row in codes),
            "fe_cal_residual_peak_mv": cal["resid_peak_mv"],
            "fe_cal_pad_mvppd": cal["pad_mvppd"],
            "fe_cal_off_mvppd": cal["normal_mvppd"],
            "fe_power_mw": supply["p_stage1_mw"] + supply["p_stage2_mw"],
            "fe_pd_current_ua": supply["i_pd1_ua"] + supply["i_pd2_ua"],
            "fe_vct_v": supply["vct"],
            "fe_cm_out1_v": supply["cm_out1"],
            "fe_cm_out2_v": supply["cm_out2"],
        }
    except (KeyError, TypeError, IndexError) as error:
        raise CrossError(f"frontend results are garbled: {error}") from error
    return {key: number(value, key) for key, value in out.items()}


def slicer_figures(text, corner):
    """Figures of dfe_char.py's slicer and trim lines for one corner.

    Every line is the corner, two spaces, a label padded to 14 characters,
    then name and value pairs (or code:threshold pairs under a trim line).
    """
    out = {}
    trim_label = None
    tables = 0
    start = len(corner) + 2
    for line in text.splitlines():
        if not line.startswith(corner + "  "):
            continue
        label = line[start:start + 14].strip()
        tokens = line[start + 14:].split()
        if not label:
            if trim_label is None or not tokens:
                raise CrossError(f"trim table line without its trim line: {line!r}")
            for token in tokens:
                code, _, value = token.partition(":")
                if not value:
                    raise CrossError(f"trim table entry {token!r} is garbled")
                number(code, token)
                number(value, token)
            tables += 1
            continue
        if len(tokens) % 2 or not tokens:
            raise CrossError(f"slicer line with an odd count of fields: {line!r}")
        tag = label.replace(" ", "_").replace(".", "p")
        for name, value in zip(tokens[::2], tokens[1::2]):
            out[f"{tag}_{name}"] = number(value, f"{label} {name}")
        trim_label = label if label.startswith("trim") else None
    if not out:
        raise CrossError(f"no slicer figures for {corner}")
    if tables == 0:
        raise CrossError("no trim table")
    return out


DESER_CASES = ("nominal", "d_fast", "d_slow", "x_early", "x_late")
DESER_COLUMNS = ("words", "errors", "upd_min_ps", "upd_max_ps", "logic_lag_ps", "power_uw", "clk_pin_ff")


def deser_figures(text, corner):
    """Figures of deser_tb.py check for one corner, every case present."""
    out = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) < 2 or tokens[0] != corner or tokens[1] not in DESER_CASES:
            continue
        if len(tokens) != 2 + len(DESER_COLUMNS):
            raise CrossError(f"deser line with {len(tokens)} fields: {line!r}")
        for column, value in zip(DESER_COLUMNS, tokens[2:]):
            out[f"deser_{tokens[1]}_{column}"] = number(value, f"deser {tokens[1]} {column}")
    missing = [case for case in DESER_CASES if f"deser_{case}_errors" not in out]
    if missing:
        raise CrossError(f"deser cases missing: {', '.join(missing)}")
    out["deser_errors"] = sum(out[f"deser_{case}_errors"] for case in DESER_CASES)
    out["deser_words_min"] = min(out[f"deser_{case}_words"] for case in DESER_CASES)
    out["deser_upd_max_ps"] = max(out[f"deser_{case}_upd_max_ps"] for case in DESER_CASES)
    return out


def clock_worsts(found):
    """Extremes of the held-code spacings of the static bench."""
    for pair in ("sp", "dp"):
        values = [value for name, value in found.items()
                  if name.startswith("pi_code") and name.endswith(f"_{pair}_spacing_ps")]
        if values:
            found[f"pi_{pair}_spacing_min_ps"] = min(values)
            found[f"pi_{pair}_spacing_max_ps"] = max(values)
    found["pi_op_failed"] = found.get("pi_op_cases", math.nan) - found.get("pi_op_clean", math.nan)
    return found


def read_figures(bench, corner, stdout, folder):
    if bench == "frontend":
        path = Path(folder) / "results.json"
        if not path.exists():
            raise CrossError(f"{path} is missing")
        try:
            results = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CrossError(f"{path}: {error}") from error
        return frontend_figures(results, corner)
    if bench == "slicer":
        return slicer_figures(stdout, corner)
    if bench == "deser":
        return deser_figures(stdout, corner)
    found = name_value_figures(stdout)
    if bench == "clock":
        found = clock_worsts(found)
    return found


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
# (bench, figure, kind, bound, source[, bases]). kind "min" or "max" is
# judged, "report" is printed beside the judged figures with no bound. A
# check with bases is judged only at those locked corners and the crossings
# built on them, because the budget behind it is set at the slow corner.
UI_PS = 83.333
SPACING_LOW = UI_PS - 2.5
SPACING_HIGH = UI_PS + 2.5
CHECKS = [
    ("summer",   "bench_exit",                   "max", 0.0,   "own verdict"),
    ("r5",       "bench_exit",                   "max", 0.0,   "own verdict"),
    ("r8",       "bench_exit",                   "max", 0.0,   "own verdict"),
    ("clock",    "bench_exit",                   "max", 0.0,   "clk_buf gate"),
    ("frontend", "fe_cal_residual_peak_mv",      "max", 1.0,   "R5"),
    ("frontend", "fe_stage1_peaking_max_db",     "report", None, ""),
    ("frontend", "fe_stage2_g6_max",             "report", None, ""),
    ("frontend", "fe_cascade_dc_gain",           "report", None, ""),
    ("frontend", "fe_cm_out2_v",                 "report", None, ""),
    ("frontend", "fe_power_mw",                  "report", None, ""),
    ("summer",   "summer_gain_ones_pct",         "min", 70.0,  "L1, V4"),
    ("summer",   "summer_h1_steered_dev_pct",    "max", 10.0,  "L6"),
    ("summer",   "pulse_h1_codes",               "min", 6.0,   "L6"),
    ("summer",   "pulse_h1_codes",               "max", 31.0,  "L6"),
    ("summer",   "summer_ones_level_mv",         "report", None, ""),
    ("summer",   "summer_clip_mv",               "report", None, ""),
    ("summer",   "pulse_h0_mv",                  "min", 100.0, "budget h0", ("ss",)),
    ("summer",   "pulse_isi_mv",                 "max", 30.0,  "budget ISI", ("ss",)),
    ("summer",   "pulse_dfe_eye_mv",             "min", 50.0,  "eye_height"),
    ("r5",       "cal_residual_mv",              "max", 1.0,   "R5"),
    ("r8",       "dfe_loop_ps",                  "max", 70.0,  "R8"),
    ("slicer",   "timing_cm_0p5_sa_fb_rise_ps",  "max", 45.0,  "budget slicer+latch"),
    ("slicer",   "timing_cm_0p5_sa_fb_fall_ps",  "max", 45.0,  "budget slicer+latch"),
    ("slicer",   "trim_cm_0p5_lsb_zero_mv",      "max", 2.5,   "R9"),
    ("slicer",   "trim_cm_0p5_range_pos_mv",     "min", 250.0, "R9"),
    ("slicer",   "trim_cm_0p5_range_neg_mv",     "max", -250.0, "R9"),
    ("slicer",   "trim_cm_0p5_monotonic",        "min", 1.0,   "L2"),
    ("slicer",   "memory_sa_memory_mv",          "report", None, ""),
    ("clock",    "pi_sp_spacing_min_ps",         "min", SPACING_LOW,  "L9"),
    ("clock",    "pi_sp_spacing_max_ps",         "max", SPACING_HIGH, "L9"),
    ("clock",    "pi_dp_spacing_min_ps",         "min", SPACING_LOW,  "L9"),
    ("clock",    "pi_dp_spacing_max_ps",         "max", SPACING_HIGH, "L9"),
    ("clock",    "buf_idle_sp_max_v",            "report", None, ""),
    ("clock",    "pi_hold_drift_ps",             "report", None, ""),
    ("clock",    "pi_op_failed",                 "max", 0.0,   "op"),
    ("clock",    "pi_code0_delay_ci_sp_ps",      "report", None, ""),
    ("clock",    "pi_pd_power_uw",               "report", None, ""),
    ("deser",    "deser_errors",                 "max", 0.0,   "words"),
    ("deser",    "deser_words_min",              "min", 4.0,   "words"),
    ("deser",    "deser_upd_max_ps",             "report", None, ""),
    ("r4_prefix", "pi_period_min_ps",            "min", 166.667 - 2.6, "R4"),
    ("r4_prefix", "pi_period_max_ps",            "max", 166.667 + 2.6, "R4"),
    ("r4_prefix", "pi_sn_period_min_ps",         "min", 166.667 - 2.6, "R4"),
    ("r4_prefix", "pi_sn_period_max_ps",         "max", 166.667 + 2.6, "R4"),
    ("r4_prefix", "pi_spacing_min_ps",           "min", SPACING_LOW,  "L9"),
    ("r4_prefix", "pi_spacing_max_ps",           "max", SPACING_HIGH, "L9"),
    ("r4_prefix", "pi_irregular_cycles",         "max", 0.0,   "R4"),
]


def judge(kind, bound, value):
    """'pass', 'MISS', 'report' or 'MISSING' for one figure."""
    if value is None or not math.isfinite(value):
        return "MISSING"
    if kind == "min":
        return "pass" if value >= bound else "MISS"
    if kind == "max":
        return "pass" if value <= bound else "MISS"
    if kind == "report":
        return "report"
    raise CrossError(f"unknown limit kind {kind}")


def verdicts(results, checks=CHECKS):
    """One row for every check of a bench that was asked for, with a verdict
    at each corner. results maps (bench, corner) to a dict with 'figures'
    and 'error'."""
    rows = []
    benches = {bench for bench, _ in results}
    corners = results_order(results)
    for check in checks:
        bench, figure, kind, bound, source = check[:5]
        bases = check[5] if len(check) > 5 else None
        if bench not in benches:
            continue
        cells = {}
        for corner in corners:
            entry = results.get((bench, corner))
            if entry is None:
                continue
            value = None if entry["error"] else entry["figures"].get(figure)
            verdict = judge(kind, bound, value)
            if bases and NEAREST.get(corner, corner) not in bases and verdict != "MISSING":
                verdict = "report"
            cells[corner] = (value, verdict)
        rows.append({"bench": bench, "figure": figure, "kind": kind, "bound": bound,
                     "source": source, "bases": bases, "cells": cells})
    return rows


CORNER_ORDER = list(CROSSINGS) + ["tt", "ss", "ff"]


def results_order(results):
    """Corners of the results, crossings first, then the locked corners."""
    seen = []
    for _, corner in results:
        if corner not in seen:
            seen.append(corner)
    return sorted(seen, key=lambda c: (CORNER_ORDER.index(c) if c in CORNER_ORDER else len(CORNER_ORDER), c))


def status(results, rows):
    """0 all met, 1 a bench failed to run or a judged figure is missing,
    3 a limit missed."""
    if any(entry["error"] for entry in results.values()):
        return 1
    verdict = [cell[1] for row in rows for cell in row["cells"].values()]
    if "MISSING" in verdict:
        return 1
    return 3 if "MISS" in verdict else 0


def table(results, rows):
    corners = results_order(results)
    width = max([10] + [len(c) for c in corners])
    lines = ["| bench | figure | limit | " + " | ".join(corners) + " |",
             "|---" * (3 + len(corners)) + "|"]
    for row in rows:
        if row["kind"] == "report":
            limit = ""
        else:
            sign = ">=" if row["kind"] == "min" else "<="
            limit = f"{sign} {row['bound']:g} ({row['source']})"
            if row["bases"]:
                limit += f" at {', '.join(row['bases'])}"
        cells = []
        for corner in corners:
            value, verdict = row["cells"].get(corner, (None, ""))
            if verdict == "":
                cells.append("".ljust(width))
            elif value is None:
                cells.append(verdict.ljust(width))
            else:
                mark = "" if verdict in ("pass", "report") else f" {verdict}"
                cells.append(f"{value:.4g}{mark}".ljust(width))
        lines.append(f"| {row['bench']} | {row['figure']} | {limit} | " + " | ".join(cells) + " |")
    benches = sorted({bench for bench, _ in results}, key=list(CHILDREN).index)
    for bench in benches + ["all"]:
        cpu = []
        for corner in corners:
            spent = [entry["cpu_s"] for (b, c), entry in results.items()
                     if c == corner and bench in (b, "all")]
            cpu.append((f"{sum(spent):.0f}" if spent else "").ljust(width))
        lines.append(f"| {bench} | cpu_s | | " + " | ".join(cpu) + " |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------
def launch(bench, corner, folder):
    run_folder = Path(folder) / corner / bench
    run_folder.mkdir(parents=True, exist_ok=True)
    stale = run_folder / "results.json"
    if stale.exists():
        stale.unlink()
    log = open(run_folder / "bench.log", "w")
    process = subprocess.Popen(
        [sys.executable, str(Path(__file__).resolve()), "--child", bench, corner, str(run_folder)],
        cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return process, log, run_folder


def collect(bench, corner, code, usage, run_folder):
    """Figures of one finished job; the error text when it could not run."""
    cpu = usage.ru_utime + usage.ru_stime
    text = (run_folder / "bench.log").read_text(errors="replace")
    entry = {"figures": {}, "error": None, "cpu_s": cpu, "exit": code}
    try:
        entry["figures"] = read_figures(bench, corner, text, run_folder)
    except CrossError as error:
        entry["error"] = str(error)
    if entry["error"] is None and code not in (0, 1):
        entry["error"] = f"exited with {code}"
    if entry["error"] is None and code == 1 and not entry["figures"]:
        entry["error"] = "exited with 1 and printed no figures"
    entry["figures"]["bench_exit"] = float(code)
    return entry


def run_all(benches, corners, folder, jobs):
    pending = [(bench, corner) for corner in corners for bench in benches]
    running = {}
    results = {}
    while pending or running:
        while pending and len(running) < jobs:
            bench, corner = pending.pop(0)
            process, log, run_folder = launch(bench, corner, folder)
            running[process.pid] = (bench, corner, process, log, run_folder)
            print(f"start {bench} at {corner}", flush=True)
        pid, code, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, corner, process, log, run_folder = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(code)
        log.close()
        entry = collect(bench, corner, process.returncode, usage, run_folder)
        results[(bench, corner)] = entry
        note = entry["error"] or "ran"
        print(f"done  {bench} at {corner}: {note}, {entry['cpu_s']:.0f} CPU s", flush=True)
    return {(bench, corner): results[(bench, corner)] for corner in corners for bench in benches}


def write_report(results, rows, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = table(results, rows)
    (folder / "results.md").write_text(
        "Block benches at the crossed corners, schematic, from scripts/crossed_corners.py\n\n"
        + text + "\n")
    dump = {f"{bench}@{corner}": entry for (bench, corner), entry in results.items()}
    (folder / "results.json").write_text(json.dumps(dump, indent=1))
    return text


def read_reports(folders):
    """Results of earlier runs, merged in the order of the folders given."""
    results = {}
    for folder in folders:
        path = Path(folder) / "results.json"
        if not path.exists():
            raise CrossError(f"{path} is missing")
        try:
            dump = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CrossError(f"{path}: {error}") from error
        for key, entry in dump.items():
            bench, _, corner = key.partition("@")
            if not corner or bench not in CHILDREN or not {"figures", "error", "cpu_s"} <= set(entry):
                raise CrossError(f"{path}: entry {key} is garbled")
            results[(bench, corner)] = entry
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    if argv[:1] == ["--child"]:
        if len(argv) != 4 or argv[1] not in CHILDREN:
            print("usage: --child BENCH CORNER FOLDER", file=sys.stderr)
            return 2
        return child(*argv[1:])

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CROSSINGS))
    parser.add_argument("--benches", nargs="+", default=list(DEFAULT_BENCHES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(DEFAULT_FOLDER))
    parser.add_argument("--table", nargs="+", metavar="FOLDER",
                        help="print the table of earlier runs and run nothing")
    args = parser.parse_args(argv)
    if args.table:
        results = read_reports(args.table)
        rows = verdicts(results)
        print(table(results, rows))
        return status(results, rows)

    known = corner_table(spice.corners())
    for corner in args.corners:
        if corner not in known:
            parser.error(f"no corner or crossing named {corner}")
    for bench in args.benches:
        if bench not in CHILDREN:
            parser.error(f"no bench named {bench}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    results = run_all(args.benches, args.corners, args.folder, args.jobs)
    rows = verdicts(results)
    print(write_report(results, rows, args.folder))
    for (bench, corner), entry in results.items():
        if entry["error"]:
            print(f"{bench} at {corner}: could not run: {entry['error']}")
    total = sum(entry["cpu_s"] for entry in results.values())
    print(f"crossed_corners_cpu_s = {total:.1f}")
    return status(results, rows)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossError as error:
        print(f"crossed_corners: {error}", file=sys.stderr)
        sys.exit(1)
