# ==============================================================================
# test_logic_reset.py -- reset test, clean and with planted bugs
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


def run_reset(rtl, folder, simulator="both"):
    run = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl), "--folder", str(folder),
                          "--simulator", simulator], capture_output=True, text=True)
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
    assert "fuzz" not in applied.stdout, applied.stdout
    return copy


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_clean_rtl_passes_in_both_simulators(tmp_path):
    run, figures = run_reset(ROOT / "rtl", tmp_path / "run")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["reset_unknown_outputs"] == 0
    assert figures["assertion_failures"] == 0
    assert figures["failures"] == 0
    assert figures["logic_reset_words"] > 4000
    assert figures["logic_reset_verilator_words"] == figures["logic_reset_words"]
    assert "logic_reset_cpu_s" in figures
    assert (tmp_path / "run" / "verilator" / "obj" / "Vlogic_reset").is_file()


def test_planted_unreset_tap_fails(tmp_path):
    run, figures = run_reset(planted_copy(tmp_path, "planted_tap_x.patch"), tmp_path / "run", "icarus")
    assert run.returncode != 0
    assert figures["reset_unknown_outputs"] >= 1
    assert "unknown output tap" in run.stdout


def test_planted_synchronous_reset_fails(tmp_path):
    run, figures = run_reset(planted_copy(tmp_path, "planted_sync_reset.patch"), tmp_path / "run",
                             "icarus")
    assert run.returncode != 0
    assert figures["reset_unknown_outputs"] >= 1
    assert "unknown output state" in run.stdout


def test_planted_failing_assertion_fails_and_is_named(tmp_path):
    rtl = planted_copy(tmp_path, "planted_false_assertion.patch")
    run, figures = run_reset(rtl, tmp_path / "run", "verilator")
    assert run.returncode != 0
    assert "assertion logic_reset.dut.sequencer.always_false failed" in run.stdout
    assert "planted assertion that never holds" in run.stdout
    # Reported on every word, so the run went on past the first report
    assert figures["assertion_failures"] == figures["logic_reset_verilator_words"] > 4000
    assert figures["failures"] >= figures["assertion_failures"]


def test_missing_module_fails(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "rx_seq.sv").unlink()
    run, figures = run_reset(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "reset_unknown_outputs" not in figures
    assert "failures" not in figures
    assert "iverilog failed" in run.stderr


def test_missing_verilator_fails(tmp_path, monkeypatch):
    real_which = shutil.which
    monkeypatch.setattr(logic_reset.shutil, "which",
                        lambda tool: None if tool == "verilator" else real_which(tool))
    with pytest.raises(logic_reset.ResetTestError, match="verilator is not on PATH"):
        logic_reset.run(ROOT / "rtl", tmp_path / "run", ("verilator",))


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


VERILATOR_OUTPUT = """\
[17342] %Error: rx_seq.sv:332: Assertion failed in logic_reset.dut.sequencer.always_false: never
-Info: rx_seq.sv:332: Verilog $stop, ignored due to +verilator+error+limit
[18676] %Error: rx_seq.sv:332: Assertion failed in logic_reset.dut.sequencer.always_false: never
[20010] %Error: offset_cal.sv:220: Assertion failed in logic_reset.dut.calibration.g_check[3].code_in_range: 'assert' failed.
words = 3
failures = 0
reset_unknown_outputs = 0
- logic_reset.sv:267: Verilog $finish
"""


def test_assertion_reports_are_counted_by_name():
    reports = logic_reset.assertion_reports(VERILATOR_OUTPUT)
    assert reports == {
        "logic_reset.dut.sequencer.always_false": (2, "never"),
        "logic_reset.dut.calibration.g_check[3].code_in_range": (1, "'assert' failed."),
    }
    assert logic_reset.assertion_reports("words = 3\nfailures = 0\n") == {}


@pytest.mark.parametrize("line", [
    "[75] %Fatal: t.sv:8: Assertion failed in t: seven",
    "%Error: t.sv:8: Verilog $stop",
    "%Error: rx_seq.sv:332: Assertion went wrong in a way not known",
    "%Warning: t.sv:3: something the bench did not expect",
])
def test_unread_reports_fail(line):
    with pytest.raises(logic_reset.ResetTestError, match="unread simulator report"):
        logic_reset.assertion_reports(VERILATOR_OUTPUT + line + "\n")


def test_package_must_be_there(tmp_path):
    (tmp_path / "rx_logic.sv").write_text("module rx_logic; endmodule\n")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.sources(tmp_path)
