#!/usr/bin/env python3
# ==============================================================================
# logic_reset.py -- Icarus reset test of rx_logic
# ==============================================================================
"""Compiles rtl/ with benches/logic_reset.sv in Icarus and runs it.

Prints failures, reset_unknown_outputs and the CPU seconds as `name = value`
lines. Exits non-zero on any failure, any unknown output, a compile or run
error, or a missing figure.
"""

import argparse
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

# Icarus reports this for part selects inside always_comb and still builds
# a correct process, sensitive to the whole vector.
KNOWN_NOTICE = re.compile(r"sorry: constant selects in always_\* processes")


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


def run(rtl, folder):
    """Compile and simulate, giving (figures, simulator output)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_reset"),
                        help="run folder")
    args = parser.parse_args(argv)

    try:
        values, output = run(args.rtl, args.folder)
    except ResetTestError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        values, output = None, ""

    for line in output.splitlines():
        if line.startswith(("unknown output", "reset value of")):
            print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if values is not None:
        print(f"failures = {values['failures']}")
        print(f"reset_unknown_outputs = {values['reset_unknown_outputs']}")
        print(f"logic_reset_words = {values['words']}")
    print(f"logic_reset_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")

    if values is None:
        return 2
    return 0 if values["failures"] == 0 and values["reset_unknown_outputs"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
