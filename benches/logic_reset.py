#!/usr/bin/env python3
# ==============================================================================
# logic_reset.py -- reset test of rx_logic, Icarus and Verilator
# ==============================================================================
"""Runs rtl/ with benches/logic_reset.sv in Icarus and in Verilator.

Icarus sees the unknown outputs. Verilator, built with --assert, runs the
concurrent assertions that Icarus drops. Prints failures,
reset_unknown_outputs, assertion_failures and the CPU seconds as
`name = value` lines, and one line for each assertion that failed. Exits
non-zero on any failure, unknown output or failed assertion, on a compile
or run error, and on a missing figure or an unread error report.
"""

import argparse
import collections
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).resolve().with_suffix(".sv")
PACKAGE = "rx_pkg.sv"
FIGURES = ("failures", "reset_unknown_outputs", "words")
SIMULATORS = ("icarus", "verilator")

# Icarus reports this for part selects inside always_comb and still builds
# a correct process, sensitive to the whole vector.
KNOWN_NOTICE = re.compile(r"sorry: constant selects in always_\* processes")

# ------------------------------------------------------------------------------
# Verilator build and its reports
# ------------------------------------------------------------------------------
# The C++ is built without optimisation, because the run is a few thousand
# words and the build is most of the cost.
VERILATOR_BUILD = ["--binary", "--timing", "--assert", "--timescale", "1ps/1ps", "-j", "1",
                   "-Wno-lint", "-Wno-style", "--top-module", "logic_reset",
                   "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]

# Verilator stops at the first $error unless the limit is raised. Raised, it
# reports every failing assertion and still exits 0, so its output is read.
ERROR_LIMIT = "+verilator+error+limit+1000000"
ASSERTION = re.compile(r"%Error: \S+: Assertion failed in ([\w.$\[\]]+)(?::\s*(.*))?$")
STOP_IGNORED = re.compile(r"^-Info: \S+: Verilog \$stop, ignored due to \+verilator\+error\+limit")
REPORT = re.compile(r"%(Error|Fatal|Warning)")


class ResetTestError(RuntimeError):
    """The reset test could not run or its output could not be read."""


def sources(rtl):
    """The package first, then every other module file of rtl/."""
    rtl = Path(rtl)
    package = rtl / PACKAGE
    if not package.is_file():
        raise ResetTestError(f"{package} is missing")
    others = sorted(p for p in rtl.glob("*.sv") if p.name != PACKAGE)
    if not others:
        raise ResetTestError(f"no modules in {rtl}")
    return [package] + others


def parse(text):
    """Figures of the bench's output as ints, each printed exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise ResetTestError(f"figure {match.group(1)} printed twice")
            values[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ResetTestError(f"bench printed no {', '.join(missing)}")
    return values


def assertion_reports(text):
    """Failed assertions of a Verilator run, as {name: (count, first message)}.

    Every other error, fatal or warning report is unread and fails."""
    reports = collections.OrderedDict()
    for line in text.splitlines():
        match = ASSERTION.search(line)
        if match:
            name = match.group(1)
            count, message = reports.get(name, (0, match.group(2) or ""))
            reports[name] = (count + 1, message)
        elif REPORT.search(line) and not STOP_IGNORED.match(line):
            raise ResetTestError(f"unread simulator report: {line.strip()[:200]}")
    return reports


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")


def run_icarus(rtl, folder):
    """Compile and simulate in Icarus, giving (figures, simulator output)."""
    need("iverilog", "vvp")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_reset.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-gsupported-assertions", "-s", "logic_reset",
               "-o", str(image)] + [str(p) for p in sources(rtl)] + [str(BENCH)]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    notices = [line for line in build.stderr.splitlines()
               if line.strip() and not KNOWN_NOTICE.search(line)]
    if build.returncode != 0 or not image.is_file():
        raise ResetTestError("iverilog failed:\n" + "\n".join(notices[:20]))

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                                text=True, cwd=folder)
    output = simulation.stdout + simulation.stderr
    (folder / "simulation.log").write_text(output)
    if simulation.returncode != 0:
        raise ResetTestError(f"vvp exited with {simulation.returncode}")
    return parse(simulation.stdout), output


def run_verilator(rtl, folder):
    """Build with the assertions and simulate in Verilator, giving
    (figures, assertion reports, simulator output)."""
    need("verilator")
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)

    command = (["verilator"] + VERILATOR_BUILD + ["-Mdir", str(objects)]
               + [str(p) for p in sources(rtl)] + [str(BENCH)])
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    binary = objects / "Vlogic_reset"
    if build.returncode != 0 or not binary.is_file():
        errors = [line for line in build.stderr.splitlines() if "%Error" in line]
        raise ResetTestError("verilator failed:\n" + "\n".join(errors[:20]))

    simulation = subprocess.run([str(binary), ERROR_LIMIT], capture_output=True,
                                text=True, cwd=folder)
    output = simulation.stdout + simulation.stderr
    (folder / "simulation.log").write_text(output)
    if simulation.returncode != 0:
        raise ResetTestError(f"Verilator run exited with {simulation.returncode}")
    reports = assertion_reports(output)
    return parse(simulation.stdout), reports, output


def run(rtl, folder, simulators=SIMULATORS):
    """Reset test in the given simulators, giving (figures, output).

    failures holds the bench's own failures in every simulator and each
    failed assertion report; reset_unknown_outputs and words come from Icarus,
    the only four-state simulator of the two."""
    folder = Path(folder).resolve()
    values = {"failures": 0}
    outputs = []
    if "icarus" in simulators:
        figures, output = run_icarus(rtl, folder / "icarus")
        values["failures"] += figures["failures"]
        values["reset_unknown_outputs"] = figures["reset_unknown_outputs"]
        values["words"] = figures["words"]
        outputs.append(output)
    if "verilator" in simulators:
        figures, reports, output = run_verilator(rtl, folder / "verilator")
        assertion_failures = sum(count for count, _ in reports.values())
        values["failures"] += figures["failures"] + assertion_failures
        values["assertion_failures"] = assertion_failures
        values["assertions"] = reports
        values["verilator_words"] = figures["words"]
        outputs.append(output)
    if len(outputs) == 0:
        raise ResetTestError("no simulator chosen")
    return values, "\n".join(outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_reset"),
                        help="run folder")
    parser.add_argument("--simulator", choices=SIMULATORS + ("both",), default="both",
                        help="run one simulator only (by hand and in the unit tests)")
    args = parser.parse_args(argv)
    simulators = SIMULATORS if args.simulator == "both" else (args.simulator,)

    try:
        values, output = run(args.rtl, args.folder, simulators)
    except ResetTestError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        values, output = None, ""

    for line in output.splitlines():
        if line.startswith(("unknown output", "reset value of")):
            print(line)
    if values is not None:
        for name, (count, message) in values.get("assertions", {}).items():
            print(f"assertion {name} failed {count} times: {message}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if values is not None:
        print(f"failures = {values['failures']}")
        if "reset_unknown_outputs" in values:
            print(f"reset_unknown_outputs = {values['reset_unknown_outputs']}")
            print(f"logic_reset_words = {values['words']}")
        if "assertion_failures" in values:
            print(f"assertion_failures = {values['assertion_failures']}")
            print(f"logic_reset_verilator_words = {values['verilator_words']}")
    print(f"logic_reset_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")

    if values is None:
        return 2
    return 0 if values["failures"] == 0 and values.get("reset_unknown_outputs", 0) == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
