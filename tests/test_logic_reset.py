# ==============================================================================
# test_logic_reset.py -- Icarus reset test, clean and with planted bugs
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "logic_reset.py"
PLANTED = ROOT / "tests" / "logic"

sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402


def run_reset(rtl, folder):
    run = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl), "--folder", str(folder)],
                         capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return run, figures


def planted_copy(tmp_path, patch):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PLANTED / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_clean_rtl_has_no_unknown_output(tmp_path):
    run, figures = run_reset(ROOT / "rtl", tmp_path / "run")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["reset_unknown_outputs"] == 0
    assert figures["failures"] == 0
    assert figures["logic_reset_words"] > 3000
    assert "logic_reset_cpu_s" in figures


def test_planted_unreset_tap_fails(tmp_path):
    run, figures = run_reset(planted_copy(tmp_path, "planted_tap_x.patch"), tmp_path / "run")
    assert run.returncode != 0
    assert figures["reset_unknown_outputs"] >= 1
    assert "unknown output tap" in run.stdout


def test_planted_synchronous_reset_fails(tmp_path):
    run, figures = run_reset(planted_copy(tmp_path, "planted_sync_reset.patch"), tmp_path / "run")
    assert run.returncode != 0
    assert figures["reset_unknown_outputs"] >= 1
    assert "unknown output state" in run.stdout


def test_missing_module_fails(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "rx_seq.sv").unlink()
    run, figures = run_reset(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "reset_unknown_outputs" not in figures
    assert "iverilog failed" in run.stderr


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def test_parse_reads_every_figure():
    text = "words = 12\nfailures = 0\nreset_unknown_outputs = 3\n"
    assert logic_reset.parse(text) == {"words": 12, "failures": 0, "reset_unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "words = 12\nfailures = 0\n",
    "words = 12\nfailures = 0\nreset_unknown_outputs = x\n",
    "words = 12\nfailures = 0\nreset_unknown_outputs = 0\nfailures = 1\n",
    "",
])
def test_parse_rejects_missing_or_garbled_output(text):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse(text)


def test_package_must_be_there(tmp_path):
    (tmp_path / "rx_logic.sv").write_text("module rx_logic; endmodule\n")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.sources(tmp_path)
