# ==============================================================================
# test_wire_study.py -- margin scans and figures of the wire-load study
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import lane  # noqa: E402
import wire_study  # noqa: E402

LOG = """sch_eye_mv = 142.5
sch_eye_input_mv = 91.2
sch_eye_pin_mv = 166
sch_dfe_loop_ps = 39.31
sch_phase_offset_steps = 0.5264
sch_prbs_errors = 0
sch_prbs_bits = 572
"""


def scans():
    offsets = np.array([-2e-12, 0.0, 1e-12, 3e-12])
    return {"even": (offsets, np.array([0.01, 0.15, 0.12, 0.02])),
            "odd": (offsets, np.array([0.02, 0.14, 0.16, 0.03]))}


def test_scan_round_trip_keeps_units_and_order(tmp_path):
    lane.write_scans(scans(), tmp_path / "eye.csv")
    offsets, even, odd = wire_study.read_scan(tmp_path / "eye.csv")
    assert offsets == pytest.approx([-2.0, 0.0, 1.0, 3.0])
    assert even == pytest.approx([10.0, 150.0, 120.0, 20.0])
    assert odd == pytest.approx([20.0, 140.0, 160.0, 30.0])


def test_scans_on_different_offsets_fail(tmp_path):
    bad = scans()
    bad["odd"] = (bad["odd"][0] + 1e-12, bad["odd"][1])
    with pytest.raises(lane.LaneError):
        lane.write_scans(bad, tmp_path / "eye.csv")


@pytest.mark.parametrize("text", [
    "",
    "offset_ps,odd_mvppd,even_mvppd\n0,1,2\n1,2,3\n2,3,4\n",
    "offset_ps,even_mvppd,odd_mvppd\n0,1,2\n1,x,3\n2,3,4\n",
    "offset_ps,even_mvppd,odd_mvppd\n0,1,2\n1,2,3\n",
    "offset_ps,even_mvppd,odd_mvppd\n0,1,2\n2,2,3\n1,3,4\n",
])
def test_garbled_scan_fails(tmp_path, text):
    (tmp_path / "eye.csv").write_text(text)
    with pytest.raises(wire_study.StudyError):
        wire_study.read_scan(tmp_path / "eye.csv")


def test_missing_scan_fails(tmp_path):
    with pytest.raises(wire_study.StudyError):
        wire_study.read_scan(tmp_path / "eye.csv")


def test_figures_read_and_missing_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    assert wire_study.read_figures(tmp_path)["sch_dfe_loop_ps"] == pytest.approx(39.31)
    (tmp_path / "command.log").write_text(LOG.replace("sch_dfe_loop_ps = 39.31\n", ""))
    with pytest.raises(wire_study.StudyError):
        wire_study.read_figures(tmp_path)
    with pytest.raises(wire_study.StudyError):
        wire_study.read_figures(tmp_path / "absent")
