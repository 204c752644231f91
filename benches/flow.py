#!/usr/bin/env python3
# ==============================================================================
# flow.py -- routed rx_logic: slack, route violations and power
# ==============================================================================
"""Flow bench.

Runs flow/run.sh, the kit's stock OpenROAD flow, into the run folder and
reads the routed design's reports. Inside `signoff run` the run folder is
$SIGNOFF_DIR. By hand: flow.py [--folder F] [--report-only].
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "asap7"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_BOUND_NS = 10.0                # far beyond any slack at 750 MHz, so a unit slip fails

# Report files under the run folder's logs/ and reports/
CORNER_REPORT = "6_corner_slack.rpt"
FINAL_REPORT = "6_finish.rpt"
FINAL_LOG = "6_report.log"
ROUTE_LOG = "5_2_route.log"
ROUTE_DRC = "5_route_drc.rpt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(rf"^(\S+)\s+(setup|hold)\s+({NUMBER})\s+ns\s+(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
DRC_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.", re.MULTILINE)
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+")


class FlowError(RuntimeError):
    """The flow or one of its reports cannot give a figure."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def corner_slack(text):
    """Worst slack in ns of each (corner, check) from 6_corner_slack.rpt."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowError(f"corner report line {number} not understood: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slack:
            raise FlowError(f"corner report gives {check} at {corner} twice")
        if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
            raise FlowError(f"corner report gives {check} at {corner} as {value} ns")
        slack[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    return slack


def worst_slack(slack, check):
    """Worst of the corners for one check, with the corner it comes from."""
    corner = min(CORNERS, key=lambda name: slack[(name, check)])
    return slack[(corner, check)], corner


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: the last count in its log,
    which must agree with the markers of its DRC report."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("route log has no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowError("route log does not show the detailed router's end")
    count = int(counts[-1])
    markers = len(DRC_MARKER.findall(drc_text))
    if markers != count:
        raise FlowError(f"route log counts {count} violations, its DRC report {markers}")
    return count


def corner_power(text):
    """Total power in W of each corner from the final report's report_power."""
    start = text.rfind("report_power\n")
    if start < 0:
        raise FlowError("final report has no report_power section")
    power = {}
    corner = None
    for line in text[start:].splitlines():
        if line.startswith("Corner: "):
            corner = line.split(":", 1)[1].strip()
            continue
        match = POWER_TOTAL.match(line)
        if match and corner is not None:
            if corner in power:
                raise FlowError(f"final report gives power at {corner} twice")
            power[corner] = float(match.group(4))
            corner = None
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise FlowError("final report lacks power at " + ", ".join(missing))
    return power


def design_area(text):
    """Cell area in um^2 and core utilisation in % from report_design_area."""
    found = AREA.findall(text)
    if not found:
        raise FlowError("final log has no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_count(text):
    """Instances of the routed design from report_cell_usage, with and
    without the physical-only cells (taps and fill)."""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise FlowError("final log has no cell type report")
    rows = {}
    for line in text[start:].splitlines()[1:]:
        match = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowError("cell type report has no total")
    physical = sum(count for name, count in rows.items() if name in ("Tap cell", "Fill cell", "Endcap cell"))
    return rows["Total"], rows["Total"] - physical


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def folders(run):
    tail = Path(PLATFORM) / DESIGN / "base"
    return run / "logs" / tail, run / "reports" / tail


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(run):
    logs, reports = folders(run)
    slack = corner_slack(read_text(reports / CORNER_REPORT))
    power = corner_power(read_text(reports / FINAL_REPORT))
    final_log = read_text(logs / FINAL_LOG)
    area, utilisation = design_area(final_log)
    cells, logic_cells = cell_count(final_log)

    fig = {}
    for check in CHECKS:
        value, _ = worst_slack(slack, check)
        fig[f"layout_{check}_slack_ns"] = value
        for corner in CORNERS:
            fig[f"layout_{check}_slack_{corner}_ns"] = slack[(corner, check)]
    fig["layout_route_violations"] = route_violations(read_text(logs / ROUTE_LOG), read_text(reports / ROUTE_DRC))
    fig["layout_power_mw"] = 1e3 * max(power[corner] for corner in CORNERS)
    for corner in CORNERS:
        fig[f"layout_power_{corner}_mw"] = 1e3 * power[corner]
    fig["layout_cells"] = logic_cells
    fig["layout_instances"] = cells
    fig["layout_area_um2"] = area
    fig["layout_utilisation_pct"] = utilisation
    return fig


def run_flow(run, log):
    run.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        return subprocess.run([str(RUN_SCRIPT), str(run)], stdout=stream, stderr=subprocess.STDOUT,
                              cwd=ROOT).returncode


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def print_figures(fig):
    for name, value in fig.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=None, help="run folder")
    parser.add_argument("--report-only", action="store_true", help="read the run already in the folder")
    args = parser.parse_args(argv)
    run = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow").resolve()

    start = time.monotonic()
    code = 0
    if not args.report_only:
        code = run_flow(run, run / "flow.log")
    timing = {"flow_cpu_s": cpu_seconds(), "flow_wall_s": time.monotonic() - start}
    if code != 0:
        print(f"flow: flow/run.sh exited with {code}, see {run / 'flow.log'}", file=sys.stderr)
        if not args.report_only:
            print_figures(timing)
        return 1

    try:
        fig = figures(run)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        if not args.report_only:
            print_figures(timing)
        return 1
    if not args.report_only:
        fig.update(timing)
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
