# ==============================================================================
# spice.py -- corner headers, ngspice runs and raw-file reading
# ==============================================================================
"""Corner headers, single-thread ngspice runs and binary raw files."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rajolo.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Loose node and current tolerances cut Newton iterations by about 15 %
# with no change in an inverter-chain delay at the fourth digit.
OPTIONS = ".options vntol=1e-5 abstol=1e-10"

NGSPICE_STATS = {"Stack"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\b")


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
def corners():
    """The locked corners, by name."""
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"]}


def header(corner, **overrides):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    table = corners()
    if corner not in table:
        raise KeyError(f"no corner named {corner}")
    c = table[corner]
    params = dict(c.get("params", {}))
    params.update(overrides)
    vdd = params.pop("vdd", c["vdd"])
    temp = params.pop("temp", c["temp"])
    lines = [
        f"* corner {corner}",
        f".include {PDK / 'models' / 'ngspice' / MODELS[c['process']]}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def corner_from_env():
    """Header text and corner name inside a signoff command bench."""
    name = os.environ.get("SIGNOFF_CORNER")
    path = os.environ.get("SIGNOFF_HEADER")
    if not name or not path:
        raise SpiceError("SIGNOFF_CORNER and SIGNOFF_HEADER must be set")
    return name, Path(path).read_text()


def cells_text(names=None):
    """The block subcircuits, from SIGNOFF_NETLIST or from spice/."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    blocks = names or BLOCKS
    return "".join((ROOT / "spice" / f"{b}.sp").read_text() for b in blocks)


BLOCKS = ["rx_term", "ctle_stage", "dfe_summer", "strongarm", "phase_interp", "clk_buf", "deser"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def write_spiceinit(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi {OSDI}\n"
    )


def run(deck, folder, name="run", spent=None):
    """Run one deck in its own folder and return the figures it printed.

    The deck is written as NAME.sp and its log as NAME.log. A run fails on a
    non-zero exit, an error line, an aborted analysis, a missing end of
    analysis or a figure that ngspice could not measure.
    """
    return figures(run_log(deck, folder, name, spent))


def run_log(deck, folder, name="run", spent=None):
    """Run one deck as run does and return its log's text, unparsed. With a
    list for spent, the run's own CPU seconds are appended to it before the
    log is judged, so that a bench's cost counts a stopped run too."""
    folder = Path(folder)
    write_spiceinit(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        child = subprocess.Popen([ngspice, "-b", f"{name}.sp"], cwd=folder,
                                 stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    if spent is not None:
        spent.append(usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    check_log(text, os.waitstatus_to_exitcode(status), log)
    return text


def check_log(text, code, where="ngspice"):
    """Fail on a non-zero exit, an error, an abort, a failed measure, a
    missing vector or a log with no finished analysis. Gmin and source stepping warnings that
    ngspice recovers from are not failures."""
    if code != 0:
        raise SpiceError(f"{where}: ngspice exited with {code}")
    for line in text.splitlines():
        low = line.lower().strip()
        if low.startswith("warning") and "stepping" in low:
            continue
        # A print or let of a missing vector is only a warning in ngspice
        if low.startswith("error") or " error:" in low or "aborted" in low \
                or "timestep too small" in low or low.endswith("failed!") \
                or ("failed" in low and "measure" in low) \
                or "is not available or has zero length" in low:
            raise SpiceError(f"{where}: {line.strip()}")
    if "analysis time" not in text.lower() and "transient" not in text.lower() \
            and "ac analysis" not in text.lower():
        raise SpiceError(f"{where}: no analysis finished (end a control section with 'rusage time')")


def figures(text):
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            value = float(m.group(2))
            if not math.isfinite(value):
                raise SpiceError(f"figure {m.group(1)} is {m.group(2)}")
            if m.group(1) not in NGSPICE_STATS:
                found[m.group(1)] = value
    return found


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Read an ngspice binary raw file into {vector name: array}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    head = data[:marker].decode(errors="replace").splitlines()
    nvars = npoints = None
    names = []
    complex_ = False
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_ = "complex" in line
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise SpiceError(f"{path}: garbled raw header")
    body = data[marker + len(b"Binary:\n"):]
    dtype = np.complex128 if complex_ else np.float64
    count = nvars * npoints
    if len(body) < count * np.dtype(dtype).itemsize:
        raise SpiceError(f"{path}: raw file is cut short")
    values = np.frombuffer(body, dtype=dtype, count=count).reshape(npoints, nvars)
    return {n: values[:, i].copy() for i, n in enumerate(names)}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def compose(body, corner, blocks, title="bench", header_text=None, cells=None, **overrides):
    """A whole deck: title, corner header, options, block subcircuits, body.

    header_text and cells, where given, replace the corner header and the
    block files (inside a signoff command bench they come from
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST).
    """
    head = header_text if header_text is not None else header(corner, **overrides)
    if cells is None:
        cells = "".join((ROOT / "spice" / f"{b}.sp").read_text() for b in blocks)
    return f"* {title} at {corner}\n{head}{OPTIONS}\n{cells}\n{body}\n.end\n"
