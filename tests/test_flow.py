# ==============================================================================
# test_flow.py -- report parsing of the flow bench
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def corner_text(slow_setup, fast_setup, slow_hold, fast_hold):
    return "\n".join([
        "# corner check slack endpoint",
        f"slow   setup  {slow_setup:9.4f} ns  timing.pi_x[5]$_DFF_PP0_/D",
        f"slow   hold   {slow_hold:9.4f} ns  regs.kp[3]$_DFFE_PP0P_/D",
        f"fast   setup  {fast_setup:9.4f} ns  pi_d[2]",
        f"fast   hold   {fast_hold:9.4f} ns  gearbox.data[4]$_DFF_PP0_/D",
        "",
    ])


def make_run(tmp_path):
    """A run folder holding the case reports where the flow leaves them."""
    logs, reports = flow.folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in (flow.CORNER_REPORT, flow.FINAL_REPORT, flow.ROUTE_DRC):
        shutil.copy(CASES / name, reports / name)
    for name in (flow.FINAL_LOG, flow.ROUTE_LOG):
        shutil.copy(CASES / name, logs / name)
    return logs, reports


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_corner_slack_known_answer():
    slack = flow.corner_slack((CASES / flow.CORNER_REPORT).read_text())
    assert slack[("slow", "setup")] == pytest.approx(0.0123)
    assert slack[("fast", "setup")] == pytest.approx(0.2071)
    assert slack[("slow", "hold")] == pytest.approx(0.0418)
    assert slack[("fast", "hold")] == pytest.approx(0.0095)


@pytest.mark.parametrize("slow, fast, corner", [(-0.050, 0.120, "slow"), (0.120, -0.050, "fast")])
def test_worst_setup_either_order(slow, fast, corner):
    slack = flow.corner_slack(corner_text(slow, fast, 0.03, 0.04))
    assert flow.worst_slack(slack, "setup") == (pytest.approx(-0.050), corner)


@pytest.mark.parametrize("slow, fast, corner", [(0.004, 0.031, "slow"), (0.031, 0.004, "fast")])
def test_worst_hold_either_order(slow, fast, corner):
    slack = flow.corner_slack(corner_text(0.2, 0.3, slow, fast))
    assert flow.worst_slack(slack, "hold") == (pytest.approx(0.004), corner)


def test_corner_slack_garbled_line_fails():
    text = corner_text(0.1, 0.2, 0.03, 0.04).replace("fast   hold ", "fast   hold  about")
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.corner_slack(text)


def test_corner_slack_in_ps_fails():
    with pytest.raises(flow.FlowError, match="ns"):
        flow.corner_slack(corner_text(12.3, 207.1, 41.8, 9.5))


def test_corner_slack_missing_corner_fails():
    text = "\n".join(line for line in corner_text(0.1, 0.2, 0.03, 0.04).splitlines() if not line.startswith("fast"))
    with pytest.raises(flow.FlowError, match="lacks setup at fast, hold at fast"):
        flow.corner_slack(text)


def test_corner_slack_empty_fails():
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.corner_slack("")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_route_violations_last_count():
    log = (CASES / flow.ROUTE_LOG).read_text()
    assert flow.route_violations(log, (CASES / flow.ROUTE_DRC).read_text()) == 0


def test_route_violations_left_over():
    log = (CASES / flow.ROUTE_LOG).read_text().replace("Number of violations = 0.", "Number of violations = 2.")
    drc = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    assert flow.route_violations(log, drc) == 2


def test_route_violations_disagreeing_report_fails():
    log = (CASES / flow.ROUTE_LOG).read_text()
    with pytest.raises(flow.FlowError, match="DRC report 1"):
        flow.route_violations(log, "violation type: Short\n  srcs: net1 net2\n")


def test_route_violations_unfinished_log_fails():
    log = (CASES / flow.ROUTE_LOG).read_text().replace("Complete detail routing", "Start detail routing")
    with pytest.raises(flow.FlowError, match="end"):
        flow.route_violations(log, "")


def test_route_violations_no_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


# ------------------------------------------------------------------------------
# Power, area and cells
# ------------------------------------------------------------------------------
def test_power_known_answer():
    power = flow.corner_power((CASES / flow.FINAL_REPORT).read_text())
    assert power["slow"] == pytest.approx(1.84e-2)
    assert power["fast"] == pytest.approx(3.12e-2)


def test_power_missing_corner_fails():
    text = (CASES / flow.FINAL_REPORT).read_text().replace("Corner: fast", "Corner: typical")
    with pytest.raises(flow.FlowError, match="lacks power at fast"):
        flow.corner_power(text)


def test_area_and_cells_known_answer():
    text = (CASES / flow.FINAL_LOG).read_text()
    assert flow.design_area(text) == (pytest.approx(3012.0), pytest.approx(52.0))
    assert flow.cell_count(text) == (31450, 21420)


def test_cells_without_total_fails():
    text = (CASES / flow.FINAL_LOG).read_text().replace("  Total", "  Sum")
    with pytest.raises(flow.FlowError, match="no total"):
        flow.cell_count(text)


# ------------------------------------------------------------------------------
# Whole bench on a finished run folder
# ------------------------------------------------------------------------------
def test_figures_from_run_folder(tmp_path, capsys):
    make_run(tmp_path)
    assert flow.main(["--folder", str(tmp_path), "--report-only"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["layout_setup_slack_ns"]) == pytest.approx(0.0123)
    assert float(printed["layout_hold_slack_ns"]) == pytest.approx(0.0095)
    assert printed["layout_route_violations"] == "0"
    assert float(printed["layout_power_mw"]) == pytest.approx(31.2)
    assert printed["layout_cells"] == "21420"


@pytest.mark.parametrize("missing", [flow.CORNER_REPORT, flow.FINAL_REPORT, flow.ROUTE_DRC])
def test_missing_report_fails(tmp_path, capsys, missing):
    _, reports = make_run(tmp_path)
    (reports / missing).unlink()
    assert flow.main(["--folder", str(tmp_path), "--report-only"]) == 1
    assert "layout_setup_slack_ns" not in capsys.readouterr().out


def test_missing_route_log_fails(tmp_path):
    logs, _ = make_run(tmp_path)
    (logs / flow.ROUTE_LOG).unlink()
    assert flow.main(["--folder", str(tmp_path), "--report-only"]) == 1


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda run, log: 2)
    assert flow.main(["--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "flow_cpu_s" in out
    assert "layout_setup_slack_ns" not in out
