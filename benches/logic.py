#!/usr/bin/env python3
# ==============================================================================
# logic.py -- self-checking bench of rx_logic on the model
# ==============================================================================
"""Logic bench.

Runs the Icarus reset test, then trains rx_logic on the lane model in the
cases below and judges each against the model itself. Prints `failures`
over every case but the listed misses, `listed_misses`, one line a case,
`reset_unknown_outputs` and `logic_cpu_s`. A run that stops on one of the
logic's own assertions fails its case; a crash, hang or garbled output is an
error, and the bench then exits 2. Inside `signoff run` the run folder is
$SIGNOFF_DIR. By hand:
logic.py [--cases DIR] [--folder F] [--only NAME ...].
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402
from rajolo import characterise, prbs  # noqa: E402

BINARY = ROOT / "build" / "model" / "Vmodel_top"
CASES = ROOT / "tests" / "cases" / "model"
RX_PKG = ROOT / "rtl" / "rx_pkg.sv"
SETS = ("tt", "ss", "ff")

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SEED = 1
TRAIN_WORDS = 400000                 # model words before a run gives up
HANG_GUARD_S = 600                   # a model run takes seconds; this only catches a hang
FIRST_WORD = 4                       # the logic drops writes before this model word
WRITE_WORDS = 2                      # one register write a clk_logic cycle
READ_WORDS = 6                       # a read answers two clk_logic edges later
LATENCY_ROWS = 6                     # trace rows that a code change takes to appear
S2_STARTS = range(0, 128, 8)
CHAIN_SIGMA_MV = 42.0                # calibrated chain, every pair mismatched (L5 estimate)
CAL_OFFSETS_MV = {"d0": 45.0, "d1": -38.0, "e0": 27.0, "e1": -52.0, "x0": 33.0, "x1": -24.0}
V3_OFFSET_MV = 60.0
V3_WINDOW = 3
LAG_FREE_TAU = 1e-12
EYE_TOLERANCE_MV = 0.05              # reconstruction against the model's own eye
KICK_RANGE = (0.5, 1.05)             # the model's own bounds on slicer_kick_gain
MISSION_WORDS = 4000                 # PRBS31 counters in mission, model words
WAKE_AT = 90000                      # model words; training and idle come first
MODEL_WORDS = 2                      # model words to a logic word
BITS_PER_WORD = 16                   # bits of a logic word
STEPS_PER_UI = 64                    # interpolator steps, 128 to a 6 GHz cycle

# Retrain cases (model words unless named logic words)
RETRAIN_AT = 24000                   # a quick training ends near 14,100
RETRAIN_WORDS = 24000                # one quick training and a margin
FAILED_HOLD = 4000                   # in FAILED ahead of a retrain, at least
TRIM_TOLERANCE = 2                   # codes between a retrain's trims and a fresh training's

# Idle case
IDLE_PPM = 300.0
IDLE_AT = 45000                      # training at +300 ppm comes first, near 34,500
IDLE_WORDS = 2000                    # logic words; a frozen phase would drift 614 steps
IDLE_READ_GAP = 40                   # from idle entry or exit to its snapshot
WAKE_CLEAR = 3000                    # from the wake request to the counter clear
FREQUENCY_TOLERANCE = 0.1            # held integral against the offset's steps a word

# Trim lag at a dwell past the pipeline
V3_LAG_DWELL = 6                     # logic words; a code change reaches a counted word after about 4
V3_LAG_OFFSETS = 8                   # offsets spread across one trim step
V3_LAG_WORDS = 6000                  # calibration ends well inside

# Quick register values for cases that are not about them (logic words)
QUICK = {"DWELL": 8, "CAL_WINDOW": 32, "LMS_WINDOW": 32, "SCAN_WINDOW": 16,
         "CHECK_LENGTH": 256, "ACQ_LENGTH": 512}
# The idle case keeps the reset acquisition length. At +300 ppm the quick
# 512-word schedule trained on a loop that slipped at half the offset.
QUICK_IDLE = {name: value for name, value in QUICK.items() if name != "ACQ_LENGTH"}
# R3 keeps the reset values of everything that sets the equalisation's pace
QUICK_R3 = {"CAL_WINDOW": 32, "SCAN_WINDOW": 16, "CHECK_LENGTH": 256, "ACQ_LENGTH": 512}

# R3 starts: tap code and dlev code (both error slicers)
R3_STARTS = {"zero": (0, 0), "low": (0, -127), "high": (31, 127), "cross": (31, -127)}

# Writable bits of every read-write register
MASKS = {
    "CONTROL": 0x007F, "OVERRIDE": 0x07FF, "FORCE_PI": 0x7F7F, "FORCE_TAP": 0x031F,
    "FORCE_D": 0xFFFF, "FORCE_E": 0xFFFF, "FORCE_X": 0xFFFF, "BOOST": 0x0077,
    "KP": 0xFFFF, "KI": 0xFFFF, "ACQ_SHIFT": 0x0007, "ACQ_LENGTH": 0xFFFF,
    "DITHER": 0x001F, "SEPARATION": 0x007F, "DWELL": 0xFFFF, "CAL_WINDOW": 0xFFFF,
    "LMS_WINDOW": 0xFFFF, "LMS_SETTLE": 0xFFFF, "LOCK_WINDOW": 0x00FF,
    "SCAN_LEVEL": 0x000F, "SCAN_SPAN": 0x003F, "SCAN_WINDOW": 0xFFFF,
    "SCAN_LIMIT": 0xFFFF, "CHECK_LENGTH": 0xFFFF, "PRBS_MODE": 0x0003,
    "TIMEOUT_CAL": 0xFFFF, "TIMEOUT_LOCK": 0xFFFF, "TIMEOUT_ADAPT": 0xFFFF,
    "TIMEOUT_CENTRE": 0xFFFF, "TIMEOUT_CHECK": 0xFFFF, "TIMEOUT_WAKE": 0xFFFF,
}
PATTERNS = (0xA5A5, 0x5A5A)

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
# A listed case still runs and prints its verdict, but a miss is not counted
# in failures. A listed case that cannot run is counted.
LISTED_MISSES = {
    "v3_one_word_dwell": "a code change takes about 4 words to reach a counted word, so with a one-word "
                         "dwell both arms decide on the previous code and the case measures the pipeline, "
                         "not the trim lag",
}

TRACE_COLUMNS = ("word", "time_s", "state", "status", "pi_d", "pi_x", "tap",
                 "d0", "d1", "e0", "e1", "x0", "x1", "tau_ui", "phase_ui")
SLICERS = ("d0", "d1", "e0", "e1", "x0", "x1")
COL = {name: i for i, name in enumerate(TRACE_COLUMNS)}

# States in which each code may move. The tap clears as calibration starts,
# and the error slicers carry the scan level through CENTRE.
OWNERS = {
    "d0": ("CALIBRATE",), "d1": ("CALIBRATE",), "x0": ("CALIBRATE",), "x1": ("CALIBRATE",),
    "e0": ("CALIBRATE", "ADAPT", "CENTRE"), "e1": ("CALIBRATE", "ADAPT", "CENTRE"),
    "tap": ("CALIBRATE", "ADAPT"),
    "pi_d": ("LOCK", "ADAPT", "CENTRE", "CHECK", "MISSION", "IDLE", "WAKE"),
}
TRAINING_STATES = ("CALIBRATE", "LOCK", "ADAPT", "CENTRE", "CHECK")
TRAINING_ORDER = ("RESET",) + TRAINING_STATES + ("MISSION",)

FIGURE = re.compile(r"(\w+) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
TRAINING_END = re.compile(r"model: training ended with status (\d+) in state (\d+) after (\d+) words, "
                          r"(\d+) expected")


class BenchError(RuntimeError):
    """The bench or one of its runs cannot give a verdict."""


class LogicStopped(BenchError):
    """A model run stopped on one of the logic's own assertions: a verdict
    on the logic (its case fails), not a run that could not give one."""



# ------------------------------------------------------------------------------
# Logic constants from rx_pkg.sv
# ------------------------------------------------------------------------------
def logic_constants(path=RX_PKG):
    """Register addresses, states and status codes of the logic package."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    found = {
        "addr": {n: int(v, 16) for n, v in re.findall(r"ADDR_(\w+)\s*=\s*6'h([0-9A-Fa-f]+)\s*;", text)},
        "state": {n: int(v) for n, v in re.findall(r"STATE_(\w+)\s*=\s*4'd(\d+)", text)},
        "status": {n: int(v) for n, v in re.findall(r"STATUS_(\w+)\s*=\s*4'd(\d+)\s*;", text)},
    }
    wanted = {
        "addr": set(MASKS) | {"COMMAND", "STATUS", "FLAGS", "CODE_PI", "CODE_TAP", "CODE_D",
                              "CODE_E", "CODE_X", "DLEV", "EYE", "WORDS_LO", "WORDS_HI",
                              "BITS_LO", "BITS_HI", "ERRORS_LO", "ERRORS_HI", "EARLY_LO",
                              "EARLY_HI", "LATE_LO", "LATE_HI", "PHASE", "INTEGRAL_LO",
                              "INTEGRAL_MID", "INTEGRAL_HI"},
        "state": {"RESET", "CALIBRATE", "LOCK", "ADAPT", "CENTRE", "CHECK", "MISSION", "IDLE",
                  "WAKE", "FAILED"},
        "status": {"RUNNING", "TRAINED", "CAL_RANGE", "CAL_TIMEOUT", "LOCK_TIMEOUT",
                   "ADAPT_TIMEOUT", "ADAPT_RANGE", "CENTRE_TIMEOUT", "NO_EYE", "CHECK_TIMEOUT",
                   "WAKE_TIMEOUT"},
    }
    for kind, names in wanted.items():
        missing = sorted(names - set(found[kind]))
        if missing:
            raise BenchError(f"{path} lacks {kind} {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------
def parse_figures(text):
    """Figures printed as `name = number`, each exactly once.

    Verilator's closing lines ("- ...") are passed over; every other line is
    garbled output."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("- "):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise BenchError(f"garbled model output: {line[:120]}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
        figures[name] = value
    return figures


def split_fatal(text):
    """Model output without its fatal report, and the report's message."""
    kept = []
    message = None
    for line in text.splitlines():
        if "%Fatal:" in line:
            message = line.split("Assertion failed in", 1)[-1].strip()
            message = message.split(": ", 1)[-1] if ": " in message else message
        elif line.startswith("%Error:") or line.strip() == "Aborting...":
            if message is None:
                message = line.strip()
        else:
            kept.append(line)
    return "\n".join(kept), message


def failed_assertions(text):
    """Assertions of the logic that a model run reports failed, as 'name: message'."""
    found = []
    for line in text.splitlines():
        # Verilator's report, as the reset test reads it, with or without its time stamp
        match = logic_reset.ASSERTION.search(line)
        if match:
            name = match.group(1).rsplit(".", 1)[-1]
            found.append(f"{name}: {match.group(2)}" if match.group(2) else name)
    return found


def parse_trace(path):
    """Rows of a model trace as an array, columns TRACE_COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"model wrote no trace {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
    if header[:1] != ["#"] or tuple(header[1:]) != TRACE_COLUMNS:
        raise BenchError(f"trace {path.name} has an unknown header")
    try:
        # an empty trace is judged below, not warned about
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            rows = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled trace {path.name}: {error}") from error
    if rows.shape[0] == 0 or rows.shape[1] != len(TRACE_COLUMNS) or not np.all(np.isfinite(rows)):
        raise BenchError(f"trace {path.name} holds no usable rows")
    return rows


@dataclass
class Run:
    figures: dict
    trace: np.ndarray = None
    stopped: str = None              # the model's own verdict when training ended off the expected status

    def __getitem__(self, name):
        if name not in self.figures:
            raise BenchError(f"model printed no {name}")
        return self.figures[name]


# ------------------------------------------------------------------------------
# Register schedule
# ------------------------------------------------------------------------------
class Schedule:
    """Register writes and reads of one model run, placed on model words.

    Reads and writes are spaced so that no write moves reg_addr under a read
    that has not answered yet."""

    def __init__(self, addresses):
        self.addr = addresses
        self.word = FIRST_WORD
        self.writes = []
        self.reads = []

    def at(self, word):
        if word < self.word:
            raise BenchError(f"register access at word {word} falls before word {self.word}")
        self.word = word
        return self

    def write(self, name, value):
        self.writes.append((self.word, self.addr[name], int(value) & 0xFFFF))
        self.word += WRITE_WORDS
        return self

    def read(self, name, label):
        self.reads.append((self.word, self.addr[name], label))
        self.word += READ_WORDS
        return self

    def settings(self, values):
        for name, value in values.items():
            self.write(name, value)
        return self

    def files(self, folder):
        """Plusargs of the access files written into folder."""
        args = []
        if self.writes:
            path = folder / "writes.txt"
            path.write_text("".join(f"{w} {a} {v}\n" for w, a, v in self.writes))
            args.append(f"+writes={path}")
        if self.reads:
            path = folder / "reads.txt"
            path.write_text("".join(f"{w} {a} {n}\n" for w, a, n in self.reads))
            args.append(f"+reads={path}")
        return args


def restart(schedule, settings, start_pi=None):
    """Stop the training begun at reset, set registers, start it again."""
    schedule.write("CONTROL", 0)
    schedule.settings(settings)
    if start_pi is not None:
        schedule.write("FORCE_PI", start_pi)
        schedule.write("OVERRIDE", 1)
        schedule.write("OVERRIDE", 0)
    schedule.write("CONTROL", 1)
    return schedule


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
class Model:
    def __init__(self, binary, folder):
        self.binary = Path(binary).resolve()
        self.folder = Path(folder)
        if not self.binary.is_file():
            raise BenchError(f"{self.binary} is missing (make model)")

    def run(self, name, params, mode, schedule=None, trace_every=0, args=()):
        """One model run in its own folder; a crash, hang or garbled output is an error."""
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        command = [str(self.binary), f"+params={params}", f"+mode={mode}", f"+seed={SEED}",
                   f"+max_words={TRAIN_WORDS}"]
        trace = where / "trace.txt"
        trace.unlink(missing_ok=True)
        if trace_every:
            command += [f"+out={trace}", f"+trace_every={trace_every}"]
        if schedule is not None:
            command += schedule.files(where)
        command += list(args)
        (where / "command.txt").write_text(" ".join(command) + "\n")
        try:
            done = subprocess.run(command, capture_output=True, text=True, cwd=where, timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{name}: model run hung past {HANG_GUARD_S} s") from error
        output = done.stdout + done.stderr
        (where / "model.log").write_text(output)

        text, message = split_fatal(done.stdout)
        if done.stderr.strip():
            raise BenchError(f"{name}: model wrote to stderr: {done.stderr.strip()[:200]}")
        stopped = None
        if done.returncode != 0:
            failed = failed_assertions(done.stdout)
            if failed:
                raise LogicStopped(f"{name}: stopped on assertion {failed[0]}")
            if message is None or not TRAINING_END.search(message):
                raise BenchError(f"{name}: model exited with {done.returncode}: {message or 'no message'}")
            stopped = message
        elif message is not None:
            raise BenchError(f"{name}: model reported {message} and exited 0")
        figures = parse_figures(text)
        rows = parse_trace(trace) if trace_every else None
        return Run(figures, rows, stopped)


# ------------------------------------------------------------------------------
# Parameter sets and the trim table
# ------------------------------------------------------------------------------
def load_set(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"parameter set {path} is missing")
    try:
        records = characterise.read_params(path)
    except characterise.CharacteriseError as error:
        raise BenchError(f"parameter set {path}: {error}") from error
    boosts = tuple(int(b) for b in records["boost"])
    if boosts != tuple(characterise.boost_resets()):
        raise BenchError(f"parameter set {path} is for boost {boosts}, the logic resets to "
                         f"{characterise.boost_resets()}")
    try:
        kick_gain(records)
    except BenchError as error:
        raise BenchError(f"parameter set {path}: {error}") from error
    return records


def kick_gain(records):
    """Summer output at the slicers' instant over its level ahead of the kick."""
    if "slicer_kick_gain" not in records:
        raise BenchError("no record slicer_kick_gain")
    values = np.asarray(records["slicer_kick_gain"], dtype=float).reshape(-1)
    if values.size != 1 or not KICK_RANGE[0] < values[0] <= KICK_RANGE[1]:
        raise BenchError(f"slicer_kick_gain {values.tolist()} is not one value in {KICK_RANGE}")
    return float(values[0])


def trim_level(records, code, edge=False):
    """Threshold of a slicer at a trim code (V), interpolated as the model does."""
    table = records["trim_edge_v" if edge else "trim_data_v"]
    return float(np.interp(code, records["trim_code"], table))


def trim_lsb(records, code, edge=False):
    """The larger step of the table on either side of a code (V)."""
    code = int(code)
    steps = [abs(trim_level(records, c + 1, edge) - trim_level(records, c, edge))
             for c in (code - 1, code) if -127 <= c and c + 1 <= 127]
    return max(steps)


def lag_free(source, folder):
    """The same set with the trim's lag taken out, for the V3 comparison."""
    lines = []
    for line in Path(source).read_text().splitlines():
        if line.startswith("trim_tau "):
            line = f"trim_tau 1 {LAG_FREE_TAU:.3g}"
        lines.append(line)
    path = Path(folder) / f"{Path(source).stem}_lag_free.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Summer output at a held phase, noise-free
# ------------------------------------------------------------------------------
# The model's eye mode prints the eye and the mean of the ones but not their
# median, so the levels are rebuilt from the same records at the sampling
# phase that the model reports, and every rebuild is held to the model's own
# eye figures before it is used. The rebuilt levels stay ahead of the
# slicers' kick, where the trim tables and the tap's h1 table belong. Only
# the comparison with the eye figures, which the model gives at the
# instant, takes the kick gain.
def pulse_at(records, tau):
    """Pulse at the summer output, interpolated as the model does (V)."""
    t0 = records["pulse_t0"][0]
    dt = records["pulse_dt"][0]
    pulse = records["pulse_out"]
    x = (np.asarray(tau, dtype=float) - t0) / dt
    i = np.clip(np.floor(x).astype(int), 0, pulse.size - 2)
    value = pulse[i] + (x - i) * (pulse[i + 1] - pulse[i])
    return np.where((x < 0) | (x > pulse.size - 1), 0.0, value)


def step_response(records):
    """Unit step on the pulse's grid: the sum of unit bits one UI apart."""
    ui = records["ui"][0]
    t0 = records["pulse_t0"][0]
    dt = records["pulse_dt"][0]
    samples = records["pulse_out"].size
    reach = math.ceil(samples * dt / ui) + 1
    grid = t0 + np.arange(samples) * dt
    return sum(pulse_at(records, grid - m * ui) for m in range(reach + 1))


_STEPS = {}


def summer_levels(records, rel, tap):
    """Summer output and sent bit for each position of the PRBS7 period.

    rel is the sampling instant after the launch of the sampled bit (s). The
    linear part sums one step a transition, and the feedback is the sent bit
    before, as with error-free decisions."""
    ui = records["ui"][0]
    t0 = records["pulse_t0"][0]
    dt = records["pulse_dt"][0]
    key = id(records["pulse_out"])
    if key not in _STEPS:
        _STEPS[key] = (records["pulse_out"], step_response(records))
    step = _STEPS[key][1]
    span = t0 + (step.size - 1) * dt
    bits = prbs.prbs7(prbs.PERIOD).astype(int)
    symbols = 2 * bits - 1

    # transitions of bits k - m for m = newest..oldest; older ones have settled
    newest = -math.floor((rel - t0) / ui)
    oldest = math.ceil((span - rel) / ui)
    linear = step[-1] * np.roll(symbols, oldest)
    for m in range(newest, oldest):
        tau = rel + m * ui
        if tau <= t0:
            continue
        x = (tau - t0) / dt
        i = min(int(math.floor(x)), step.size - 2)
        height = step[i] + (x - i) * (step[i + 1] - step[i])
        linear += (np.roll(symbols, m) - np.roll(symbols, m + 1)) * height

    dc_in = records["summer_dc_in"]
    dc_out = records["summer_dc_out"]
    gain = (np.interp(0.005, dc_in, dc_out) - np.interp(-0.005, dc_in, dc_out)) / 0.01
    clip = min(-dc_out[0], dc_out[-1])
    main = np.interp(linear / gain, dc_in, dc_out)
    before = np.roll(symbols, 1)
    steer = np.clip(-before * main / clip, 0.0, 1.0)
    balanced = records["h1_balanced"][tap]
    steered = records["h1_steered"][tap]
    return main - before * (balanced + (steered - balanced) * steer), bits


def eye_of(levels, bits):
    ones = levels[bits == 1]
    return {"eye": float(ones.min() - levels[bits == 0].max()), "ones_sum": float(ones.sum()),
            "ones": int(ones.size)}


def median_window(values, weights=None):
    """Lowest and highest level that splits the weighted values in half."""
    values = np.asarray(values, dtype=float)
    weights = np.ones(values.size) if weights is None else np.asarray(weights, dtype=float)
    order = np.argsort(values, kind="stable")
    values, weights = values[order], weights[order]
    share = np.cumsum(weights) / weights.sum()
    low = values[np.flatnonzero(share >= 0.5 - 1e-12)[0]]
    high = values[np.flatnonzero(share > 0.5 + 1e-12)[0]]
    return float(low), float(high)


def held_eye(model, records, params, name, pi_d, tap):
    """Model eye at held codes and the rebuilt levels at the same phase."""
    run = model.run(name, params, "eye", args=("+codes=given", f"+pi_d={pi_d}", f"+tap={tap}"))
    peak = records["pulse_t0"][0] + int(np.argmax(records["pulse_out"])) * records["pulse_dt"][0]
    parity = {}
    for side in ("even", "odd"):
        rel = peak + run[f"model_eye_sample_{side}_ps"] * 1e-12
        levels, bits = summer_levels(records, rel, tap)
        parity[side] = dict(eye_of(levels, bits), ones_levels=levels[bits == 1], rel=rel,
                            h1_channel=run[f"model_eye_h1_channel_{side}_mv"] * 1e-3)
    ones_mean = (parity["even"]["ones_sum"] + parity["odd"]["ones_sum"]) / (
        parity["even"]["ones"] + parity["odd"]["ones"])
    gain = kick_gain(records)
    ahead = min(parity["even"]["eye"], parity["odd"]["eye"])
    gaps = [abs(gain * parity["even"]["eye"] * 1e3 - run["model_eye_even_mv"]),
            abs(gain * parity["odd"]["eye"] * 1e3 - run["model_eye_odd_mv"]),
            abs(gain * ones_mean * 1e3 - run["model_eye_ones_mean_mv"]),
            abs(ahead * 1e3 - run["model_eye_ahead_mv"])]
    if max(gaps) > EYE_TOLERANCE_MV:
        raise BenchError(f"{name}: rebuilt summer levels miss the model's eye by {max(gaps):.2f} mV")
    return parity


def lms_fixed_point(records, phases):
    """Tap at which sign-sign LMS stops drifting, noise-free: the first code
    where the ones above their median no longer follow the bit before."""
    bits = prbs.prbs7(prbs.PERIOD).astype(int)
    before = np.roll(2 * bits - 1, 1)[bits == 1]
    for tap in range(32):
        drift = 0.0
        for rels, share in phases:
            for rel in rels:
                ones = summer_levels(records, rel, tap)[0][bits == 1]
                low, high = median_window(ones)
                drift += share * np.sum(np.sign(ones - 0.5 * (low + high)) * before)
        if drift <= 0:
            return tap
    return 31


def phase_share(codes, least=0.1):
    """Data-clock codes visited and their share, codes under `least` left out."""
    values, counts = np.unique(np.asarray(codes, dtype=int), return_counts=True)
    keep = counts >= least * counts.sum()
    return list(zip(values[keep].tolist(), (counts[keep] / counts[keep].sum()).tolist()))


def optimum_at(model, records, params, name, phases, tap):
    """h1 at the data threshold and the median window of the ones, over the
    phases that equalisation visited, each weighted by its share."""
    out = {side: {"h1_channel": 0.0, "levels": [], "weights": []} for side in ("even", "odd")}
    instants = []
    for code, share in phases:
        parity = held_eye(model, records, params, f"{name}_eye_{code}", code, tap)
        instants.append(((parity["even"]["rel"], parity["odd"]["rel"]), share))
        for side in out:
            out[side]["h1_channel"] += share * parity[side]["h1_channel"]
            out[side]["levels"].append(parity[side]["ones_levels"])
            out[side]["weights"].append(np.full(parity[side]["ones_levels"].size, share))
    for side in out:
        out[side]["median"] = median_window(np.concatenate(out[side]["levels"]),
                                            np.concatenate(out[side]["weights"]))
    out["tap_lms"] = lms_fixed_point(records, instants)
    return out


def tap_optimum(h1_even, h1_odd, h1_table):
    """Tap code that leaves the smallest residual h1 at the data threshold, worse parity."""
    table = np.asarray(h1_table, dtype=float)
    worst = np.maximum(np.abs(h1_even - table), np.abs(h1_odd - table))
    return int(np.argmin(worst))


def optimal_codes(records, offset, low, high):
    """Error-slicer codes whose threshold, with the slicer's offset, splits the
    ones in half; the nearest code when none falls inside the median window."""
    codes = np.arange(-127, 128)
    levels = np.interp(codes, records["trim_code"], records["trim_data_v"]) + offset
    inside = codes[(levels >= low) & (levels <= high)]
    if inside.size:
        return inside
    return codes[[np.argmin(np.abs(levels - 0.5 * (low + high)))]]


# ------------------------------------------------------------------------------
# Trace measures
# ------------------------------------------------------------------------------
def state_order(states):
    """States in the order visited, repeats dropped."""
    order = []
    for s in np.asarray(states, dtype=int):
        if not order or order[-1] != s:
            order.append(int(s))
    return order


def last_training(rows):
    """Rows from the last return to reset on."""
    resets = np.flatnonzero(rows[:, COL["state"]] == 0)
    return rows[resets[-1]:] if resets.size else rows


def rows_in(rows, state, skip=0):
    picked = rows[rows[:, COL["state"]] == state]
    return picked[skip:]


def first_word(rows, state):
    hits = np.flatnonzero(rows[:, COL["state"]] == state)
    if not hits.size:
        raise BenchError(f"the trace never reaches state {state}")
    return int(rows[hits[0], COL["word"]])


def state_words(rows, state):
    """Model words spent in a state (first to last row)."""
    picked = rows[rows[:, COL["state"]] == state][:, COL["word"]]
    return int(picked[-1] - picked[0] + 1) if picked.size else 0


def excursion(codes, reference):
    """Furthest a code went past a reference in its direction of travel (codes)."""
    codes = np.asarray(codes, dtype=int)
    travel = np.sign(codes[-1] - codes[0]) or np.sign(reference - codes[0]) or 1
    return int(max(0, travel * (codes - reference).max() if travel > 0 else -(codes - reference).min()))


# ------------------------------------------------------------------------------
# Retrain, idle and lag measures
# ------------------------------------------------------------------------------
def state_visits(rows):
    """(state, first row, last row) of each stay in a state, in order."""
    states = rows[:, COL["state"]].astype(int)
    starts = np.flatnonzero(np.diff(states, prepend=-1) != 0)
    ends = np.append(starts[1:] - 1, states.size - 1)
    return [(int(states[a]), int(a), int(b)) for a, b in zip(starts, ends)]


def unwrapped(codes):
    """Interpolator codes made continuous across the wrap from 127 to 0."""
    codes = np.asarray(codes, dtype=float)
    steps = (np.diff(codes) + 64) % 128 - 64
    return np.concatenate([codes[:1], codes[:1] + np.cumsum(steps)])


def dither_rows(depth):
    """Trace rows of one dither period, each end held a word."""
    return 2 * (2 * depth + 1) * MODEL_WORDS


def separation_track(rows, depth):
    """Separation at each row, the midpoint of pi_x - pi_d over the dither
    period centred on it; NaN where the period runs off the trace."""
    gap = unwrapped((rows[:, COL["pi_x"]] - rows[:, COL["pi_d"]]) % 128)
    period = dither_rows(depth)
    track = np.full(gap.size, np.nan)
    if gap.size >= period:
        windows = sliding_window_view(gap, period)
        track[period // 2: period // 2 + windows.shape[0]] = 0.5 * (windows.max(axis=1) + windows.min(axis=1))
    return track


def separation_moves(rows, centre, depth, latency=LATENCY_ROWS):
    """Largest change of the separation within one stretch of rows outside
    CENTRE (steps). Rows whose dither period reaches CENTRE are left out."""
    states = rows[:, COL["state"]].astype(int)
    inside = states == centre
    track = separation_track(rows, depth)
    reach = dither_rows(depth) // 2 + latency
    count = np.concatenate([[0], np.cumsum(inside)])
    index = np.arange(states.size)
    near = count[np.minimum(index + reach + 1, states.size)] - count[np.maximum(index - reach, 0)] > 0
    usable = ~near & np.isfinite(track)
    stretch = np.cumsum(np.diff(inside.astype(int), prepend=0) == 1)
    worst = 0.0
    for label in np.unique(stretch[usable]):
        values = track[usable & (stretch == label)]
        worst = max(worst, float(values.max() - values.min()))
    return worst


def stray_moves(rows, states, owners=None, latency=LATENCY_ROWS):
    """Code changes outside the states that own them, as (word, code, state).

    A change may trail its state by `latency` rows, the way from a logic
    code to the trace."""
    owners = OWNERS if owners is None else owners
    state_of = rows[:, COL["state"]].astype(int)
    strays = []
    for column, names in owners.items():
        allowed = [states[name] for name in names]
        for i in np.flatnonzero(np.diff(rows[:, COL[column]]) != 0) + 1:
            if not np.isin(state_of[max(0, i - latency): i + 1], allowed).any():
                strays.append((int(rows[i, COL["word"]]), column, int(state_of[i])))
    return sorted(strays)


def least_words(values):
    """Fewest logic words each training state takes when it runs in full."""
    return {
        "CALIBRATE": values["DWELL"] + values["CAL_WINDOW"],
        "LOCK": values["ACQ_SHIFT"] * values["ACQ_LENGTH"],
        "ADAPT": values["LMS_WINDOW"] * values["LMS_BLOCK"],
        "CENTRE": (2 * values["SCAN_SPAN"] + 1) * values["SCAN_WINDOW"],
        "CHECK": values["CHECK_LENGTH"],
    }


def calibrated_codes(rows, calibrate):
    """Trims as the first calibration in rows hands them on."""
    visits = [v for v in state_visits(rows) if v[0] == calibrate]
    if not visits:
        raise BenchError("the trace holds no calibration")
    end = rows[min(visits[0][2] + LATENCY_ROWS, len(rows) - 1)]
    return {slicer: int(end[COL[slicer]]) for slicer in SLICERS}


def integral_of(run, prefix):
    """Snapshot of the loop's integral from its three registers (steps a logic word)."""
    low, middle, high = (int(run[f"{prefix}_{part}"]) for part in ("lo", "mid", "hi"))
    if high & 0x8000:
        high -= 0x10000
    return ((high << 32) | (middle << 16) | low) / 2.0 ** 32


def crossing_code(records, balance, edge=False):
    """First code, searching from 0 toward the balance point, whose threshold lies past it."""
    codes = np.arange(-127, 128)
    levels = np.interp(codes, records["trim_code"], records["trim_edge_v" if edge else "trim_data_v"])
    if levels[127] < balance:
        past = codes[(codes > 0) & (levels > balance)]
        return int(past[0]) if past.size else 127
    past = codes[(codes < 0) & (levels < balance)]
    return int(past[-1]) if past.size else -127


def balance_points(records, offsets_mv):
    """Threshold that balances each slicer with cal asserted (V)."""
    centre = float(np.interp(0.0, records["summer_dc_in"], records["summer_dc_out"]))
    return {slicer: (0.0 if slicer.startswith("x") else centre) - offsets_mv[slicer] * 1e-3
            for slicer in SLICERS}


def search_overshoot(records, calibration, offsets_mv):
    """How far each slicer's search went past its crossing code (codes)."""
    balance = balance_points(records, offsets_mv)
    return [excursion(calibration[:, COL[s]], crossing_code(records, balance[s], s.startswith("x")))
            for s in SLICERS]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
@dataclass
class Result:
    name: str
    finding: str
    passed: bool
    figures: dict = field(default_factory=dict)
    note: str = ""
    error: bool = False

    def line(self, listed=False):
        verdict = "ERROR" if self.error else ("pass" if self.passed else ("miss" if listed else "FAIL"))
        values = " ".join(f"{k}={_text(v)}" for k, v in self.figures.items())
        return f"case {self.name:<24} {verdict:<5} {self.finding:<6} {values}" + (f"  ({self.note})" if self.note else "")


def _text(value):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def report(results, unknown_outputs, cpu_s, listed=None):
    """Printed report and exit code: 0 when every case gave a verdict, failed
    cases counted in `failures`; 2 when the reset test or a case could not run.

    A listed miss that fails is printed by name beside the count of
    failures and left out of it; one that passes is printed too."""
    listed = LISTED_MISSES if listed is None else listed
    judged = [r for r in results if not r.error and r.name in listed]
    counted = [r for r in results if r.error or r.name not in listed]
    missed = [r for r in judged if not r.passed]
    lines = [f"failures = {sum(1 for r in counted if not r.passed or r.error)}",
             f"listed_misses = {len(missed)}"]
    lines += [f"listed miss {r.name}: {listed[r.name]}" for r in missed]
    lines += [f"listed miss {r.name} passes: {listed[r.name]}" for r in judged if r.passed]
    lines += [r.line(not r.error and r.name in listed) for r in results]
    if unknown_outputs is not None:
        lines.append(f"reset_unknown_outputs = {unknown_outputs}")
    lines.append(f"logic_cpu_s = {cpu_s:.2f}")
    code = 2 if unknown_outputs is None or any(r.error for r in results) else 0
    return "\n".join(lines), code


# ------------------------------------------------------------------------------
# Bench context
# ------------------------------------------------------------------------------
class Bench:
    def __init__(self, folder, cases=CASES, binary=BINARY, rtl=ROOT / "rtl"):
        self.folder = Path(folder).resolve()
        self.rtl = Path(rtl).resolve()
        self.logic = logic_constants(self.rtl / "rx_pkg.sv")
        self.addr = self.logic["addr"]
        self.state = self.logic["state"]
        self.status = self.logic["status"]
        self.resets = reset_values(self.rtl / "rx_pkg.sv")
        self.paths = {corner: Path(cases).resolve() / f"params_{corner}.txt" for corner in SETS}
        self.sets = {corner: load_set(path) for corner, path in self.paths.items()}
        self.model = Model(binary, self.folder)
        self.unknown_outputs = None
        self.fresh = None

    def schedule(self):
        return Schedule(self.addr)

    def train(self, name, corner, schedule, expect=None, args=(), params=None):
        extra = list(args)
        if expect is not None:
            extra.append(f"+expect_status={expect}")
        return self.model.run(name, params or self.paths[corner], "train", schedule, trace_every=1, args=extra)

    def run_words(self, name, corner, schedule, words, args=(), params=None):
        return self.model.run(name, params or self.paths[corner], "run", schedule, trace_every=1,
                              args=[f"+words={words}"] + list(args))


def reset_values(path):
    """Sized decimal reset values of rx_pkg.sv."""
    text = Path(path).read_text()
    values = {n: int(v) for n, v in re.findall(r"localparam\s+logic\s*\[[^\]]+\]\s*(\w+_RESET)\s*=\s*\d+'d(\d+)\s*;",
                                               text)}
    wanted = ("TIMEOUT_ADAPT_RESET", "DWELL_RESET", "BOOST1_RESET", "BOOST2_RESET", "CAL_WINDOW_RESET",
              "ACQ_SHIFT_RESET", "ACQ_LENGTH_RESET", "LMS_WINDOW_RESET", "LMS_BLOCK_RESET", "SCAN_SPAN_RESET",
              "SCAN_WINDOW_RESET", "CHECK_LENGTH_RESET", "DITHER_RESET", "TIMEOUT_CENTRE_RESET",
              "TIMEOUT_WAKE_RESET")
    missing = [n for n in wanted if n not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return values


def trim_word(code):
    """Sign-and-magnitude trim of a signed code."""
    return (0x80 | (-code & 0x7F)) if code < 0 else (code & 0x7F)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def unrun(name, finding, error):
    """Result of a case whose run raised: it fails when the logic stopped on
    its own assertion, and is an error when the run could not give a verdict."""
    return Result(name, finding, False, note=str(error), error=not isinstance(error, LogicStopped))


def guarded(name, finding, judge):
    """A case that cannot run is reported as an error, the others go on."""
    try:
        return judge()
    except BenchError as error:
        return unrun(name, finding, error)


def case_reset(bench):
    try:
        values, _ = logic_reset.run(bench.rtl, bench.folder / "reset")
    except logic_reset.ResetTestError as error:
        raise BenchError(f"reset test: {error}") from error
    bench.unknown_outputs = values["reset_unknown_outputs"]
    passed = values["failures"] == 0 and values["reset_unknown_outputs"] == 0
    return [Result("reset", "V8, T7", passed, {
        "unknown_outputs": values["reset_unknown_outputs"], "failures": values["failures"],
        "assertion_failures": values["assertion_failures"], "words": values["words"]},
        "Icarus with clk_logic stopped during reset, then Verilator with the assertions")]


def training_checks(bench, rows):
    """Order of the states and where the codes move, from the state trace."""
    s = bench.state
    order = state_order(rows[:, COL["state"]])
    expected = [s["RESET"], s["CALIBRATE"], s["LOCK"], s["ADAPT"], s["CENTRE"], s["CHECK"], s["MISSION"]]
    calm = np.isin(rows[:, COL["state"]], [s["CALIBRATE"], s["LOCK"]])
    lock = rows_in(rows, s["LOCK"], LATENCY_ROWS)
    after = rows[np.isin(rows[:, COL["state"]], [s["CENTRE"], s["CHECK"], s["MISSION"]])][LATENCY_ROWS:]
    levels_held = lock.size and np.all(lock[:, [COL["e0"], COL["e1"]]] == lock[0, [COL["e0"], COL["e1"]]])
    return {
        "order": ">".join(str(x) for x in order),
        "order_ok": order == expected,
        "tap_zero_to_lock": bool(np.all(rows[calm, COL["tap"]] == 0)),
        "levels_held_in_lock": bool(levels_held),
        "tap_held_after_adapt": bool(after.size and np.all(after[:, COL["tap"]] == after[0, COL["tap"]])),
    }


def s2_start(bench, start):
    name = f"s2_start_{start:03d}"
    run = bench.train(name, "tt", restart(bench.schedule(), QUICK, start_pi=start))
    rows = last_training(run.trace)
    status = int(run["model_train_status"])
    figures = {"status": status}
    if run.stopped is not None or status != bench.status["TRAINED"]:
        figures["order"] = ">".join(str(x) for x in state_order(rows[:, COL["state"]]))
        return Result(name, "S2,V5", False, figures, "quick settings")
    checks = training_checks(bench, rows)
    begun = int(rows_in(rows, bench.state["CALIBRATE"])[-1, COL["pi_d"]])
    errors = int(run["model_train_errors"])
    bits = int(run["model_train_bits"])
    figures.update({"pi_d_start": begun, "order": checks["order"],
                    "tap0_cal_lock": checks["tap_zero_to_lock"],
                    "dlev_held_lock": checks["levels_held_in_lock"],
                    "tap_held_after": checks["tap_held_after_adapt"],
                    "words": int(run["model_train_words"]) // 2, "errors": errors, "bits": bits})
    passed = (checks["order_ok"] and checks["tap_zero_to_lock"] and checks["levels_held_in_lock"]
              and checks["tap_held_after_adapt"] and begun == start and errors == 0 and bits > 0)
    return Result(name, "S2,V5", passed, figures, "quick settings")


def case_s2(bench):
    return [guarded(f"s2_start_{start:03d}", "S2,V5", lambda: s2_start(bench, start)) for start in S2_STARTS]


def judge_lms(bench, name, finding, corner, run, forced=None, note=""):
    """Trained tap and dlev against the model's optimum at the phase where LMS ran."""
    records = bench.sets[corner]
    rows = last_training(run.trace)
    status = int(run["model_train_status"])
    figures = {"status": status}
    adapt = rows_in(rows, bench.state["ADAPT"])
    if run.stopped is not None or status != bench.status["TRAINED"] or not adapt.size:
        figures["order"] = ">".join(str(x) for x in state_order(rows[:, COL["state"]]))
        return Result(name, finding, False, figures, note)

    if forced is not None:
        tap0, level0 = forced
        seen = adapt[(adapt[:, COL["tap"]] == tap0) & (adapt[:, COL["e0"]] == level0) & (adapt[:, COL["e1"]] == level0)]
        figures["start_seen"] = bool(seen.size)
    adapt_words = state_words(rows, bench.state["ADAPT"]) // 2
    timeout = 16 * bench.resets["TIMEOUT_ADAPT_RESET"]
    phases = phase_share(adapt[-max(1, len(adapt) // 4):, COL["pi_d"]])
    tap = int(run["model_train_tap"])

    optimum = optimum_at(bench.model, records, bench.paths[corner], name, phases, tap)
    best = tap_optimum(optimum["even"]["h1_channel"], optimum["odd"]["h1_channel"], records["h1_balanced"])
    residual = max(abs(optimum[p]["h1_channel"] - records["h1_balanced"][tap]) for p in ("even", "odd"))
    figures.update({"adapt_words": adapt_words, "timeout_words": timeout,
                    "pi_d_adapt": ",".join(str(c) for c, _ in phases),
                    "tap": tap, "tap_opt": best, "tap_lms": optimum["tap_lms"],
                    "h1_residual_mv": residual * 1e3})
    worst = 0
    for slicer, side in (("e0", "even"), ("e1", "odd")):
        code = int(run[f"model_train_trim_{slicer}"])
        offset = run[f"model_offset_{slicer}_mv"] * 1e-3
        best_level = optimal_codes(records, offset, *optimum[side]["median"])
        nearest = int(best_level[np.argmin(np.abs(best_level - code))])
        worst = max(worst, abs(code - nearest))
        figures[f"dlev_{slicer}"] = code
        figures[f"dlev_{slicer}_opt"] = nearest
    errors = int(run["model_train_errors"])
    figures["errors"] = errors
    passed = (abs(tap - best) <= 1 and worst <= 1 and adapt_words < timeout and errors == 0
              and figures.get("start_seen", True))
    return Result(name, finding, passed, figures, note)


def forcing(bench, settings, adapt_word, tap0, level0):
    """Training that forces the tap and both levels as equalisation begins."""
    s = restart(bench.schedule(), settings).at(adapt_word + 4)
    s.write("CONTROL", 0x0003)
    s.write("FORCE_TAP", tap0)
    s.write("FORCE_E", trim_word(level0) | trim_word(level0) << 8)
    s.write("OVERRIDE", (1 << 2) | (1 << 5) | (1 << 6))
    s.write("OVERRIDE", 0)
    s.write("CONTROL", 0x0001)
    return s


def case_r3(bench, corner):
    name = f"r3_{corner}_calibrated"
    try:
        natural = bench.train(name, corner, restart(bench.schedule(), QUICK_R3))
        adapt_word = first_word(last_training(natural.trace), bench.state["ADAPT"])
    except BenchError as error:
        return [unrun(name, "R3", error)]
    results = [guarded(name, "R3", lambda: judge_lms(bench, name, "R3", corner, natural, None,
                                                      "from reset, reset LMS pace"))]

    def forced(label, tap0, level0):
        name = f"r3_{corner}_{label}"
        run = bench.train(name, corner, forcing(bench, QUICK_R3, adapt_word, tap0, level0))
        return judge_lms(bench, name, "R3", corner, run, (tap0, level0),
                         f"tap {tap0}, dlev {level0} at the start of equalisation")

    for label, (tap0, level0) in R3_STARTS.items():
        results.append(guarded(f"r3_{corner}_{label}", "R3", lambda: forced(label, tap0, level0)))
    return results


def case_l2(bench):
    records = bench.sets["tt"]
    run = bench.train("l2_tt_dlev", "tt", restart(bench.schedule(), QUICK_R3))
    result = judge_lms(bench, "l2_tt_dlev", "L2", "tt", run, None, "tt table, reset LMS pace")
    if "dlev_e0" not in result.figures:
        return [result]
    mean_step = (trim_level(records, 64) - trim_level(records, 0)) / 64
    steps = np.diff(np.interp(np.arange(0, 128), records["trim_code"], records["trim_data_v"]))
    result.figures["step_span"] = float(steps.max() / steps.min())
    misses = []
    for slicer in ("e0", "e1"):
        code = result.figures[f"dlev_{slicer}"]
        linear = int(round(trim_level(records, code) / mean_step))
        result.figures[f"{slicer}_linear_code"] = linear
        misses.append(abs(linear - code))
    if max(misses) < 2:
        result.passed = False
        result.note += "; a linear table gives the same codes here, so the case does not reach L2"
    return [result]


def calibrated_residuals(bench, records, rows, offsets_mv):
    """Threshold of each slicer at the end of calibration against its balance point, in LSB."""
    cal = rows_in(rows, bench.state["CALIBRATE"])
    centre = float(np.interp(0.0, records["summer_dc_in"], records["summer_dc_out"]))
    out = {}
    for slicer in SLICERS:
        edge = slicer.startswith("x")
        code = int(cal[-1, COL[slicer]])
        balance = (0.0 if edge else centre) - offsets_mv[slicer] * 1e-3
        out[slicer] = (code, (trim_level(records, code, edge) - balance) / trim_lsb(records, code, edge))
    return out


def case_r5(bench):
    records = bench.sets["tt"]
    s = restart(bench.schedule(), QUICK)
    s.at(s.word + 40).read("CODE_TAP", "cal_code_tap")
    args = [f"+offset_{k}_mv={v}" for k, v in CAL_OFFSETS_MV.items()]
    run = bench.train("r5_cal_tx_on", "tt", s, args=args)
    rows = last_training(run.trace)
    status = int(run["model_train_status"])
    during = int(run["cal_code_tap"])
    read_in_cal = bool(np.any((rows[:, COL["word"]] <= s.word) & (rows[:, COL["state"]] == bench.state["CALIBRATE"])))
    residuals = calibrated_residuals(bench, records, rows, CAL_OFFSETS_MV)
    worst = max(residuals, key=lambda k: abs(residuals[k][1]))
    figures = {"status": status, "cal_read": (during >> 8) & 1, "worst_slicer": worst,
               "worst_code": residuals[worst][0], "worst_lsb": residuals[worst][1]}
    passed = (status == bench.status["TRAINED"] and run.stopped is None and read_in_cal and (during >> 8) & 1 == 1
              and all(abs(r) <= 1.0 for _, r in residuals.values()))
    return [Result("r5_cal_tx_on", "R5", passed, figures,
                   "PRBS7 sent throughout, offsets 24 to 52 mV, quick settings")]


def case_cal_range(bench):
    records = bench.sets["tt"]
    beyond = 1.25 * float(np.max(np.abs(records["trim_data_v"]))) * 1e3
    expect = bench.status["CAL_RANGE"]
    run = bench.train("cal_range", "tt", restart(bench.schedule(), QUICK), expect=expect,
                      args=[f"+offset_d1_mv={beyond:.1f}"])
    rows = last_training(run.trace)
    order = state_order(rows[:, COL["state"]])
    status = int(run["model_train_status"])
    last = rows[-1]
    figures = {"status": status, "order": ">".join(str(x) for x in order), "offset_d1_mv": beyond,
               "trim_d1": int(last[COL["d1"]])}
    passed = (run.stopped is None and status == expect and order[-1] == bench.state["CALIBRATE"]
              and int(last[COL["d1"]]) == -127)
    return [Result("cal_range", "spec", passed, figures, "d1 offset past the end of the trim table")]


def case_v3(bench):
    records = bench.sets["tt"]
    offsets = {"d0": V3_OFFSET_MV, "d1": -V3_OFFSET_MV, "e0": V3_OFFSET_MV, "e1": -V3_OFFSET_MV,
               "x0": V3_OFFSET_MV, "x1": -V3_OFFSET_MV}
    args = [f"+offset_{k}_mv={v}" for k, v in offsets.items()]
    lag_free_set = lag_free(bench.paths["tt"], bench.folder / "v3_one_word_dwell")

    def search(name, dwell, params=None):
        settings = dict(QUICK, DWELL=dwell, CAL_WINDOW=V3_WINDOW)
        run = bench.train(name, "tt", restart(bench.schedule(), settings), args=args, params=params)
        rows = last_training(run.trace)
        return rows_in(rows, bench.state["CALIBRATE"])

    reference = search("v3_reset_dwell", bench.resets["DWELL_RESET"])
    lagged = search("v3_one_word_dwell", 1)
    unlagged = search("v3_one_word_lag_free", 1, lag_free_set)
    final = {k: int(reference[-1, COL[k]]) for k in SLICERS}

    def overshoot(rows):
        return max(excursion(rows[:, COL[k]], final[k]) for k in SLICERS)

    residuals = calibrated_residuals(bench, records, reference, offsets)
    lagged_residuals = calibrated_residuals(bench, records, lagged, offsets)
    figures = {"overshoot_codes": overshoot(lagged), "lag_free_codes": overshoot(unlagged),
               "reset_dwell_codes": overshoot(reference),
               "one_word_lsb": max(abs(r) for _, r in lagged_residuals.values()),
               "reset_dwell_lsb": max(abs(r) for _, r in residuals.values()),
               "tau_ns": records["trim_tau"][0] * 1e9}
    passed = (figures["overshoot_codes"] >= 2 and figures["overshoot_codes"] > figures["lag_free_codes"]
              and figures["reset_dwell_lsb"] <= 1.0)
    return [Result("v3_one_word_dwell", "V3", passed, figures,
                   f"DWELL 1 against {bench.resets['DWELL_RESET']}, CAL_WINDOW {V3_WINDOW}, offsets 60 mV")]


def case_r9(bench):
    offset = 3 * CHAIN_SIGMA_MV
    run = bench.train("r9_ff_offset", "ff", restart(bench.schedule(), QUICK),
                      args=[f"+offset_e0_mv={-offset}", f"+offset_e1_mv={offset}"])
    result = judge_lms(bench, "r9_ff_offset", "R9", "ff", run, None,
                       f"e0 -{offset:.0f} mV (adds to dlev), e1 +{offset:.0f} mV, sigma {CHAIN_SIGMA_MV:.0f} mV")
    return [result]


def ending_case(bench, name, state, status, schedule, args=()):
    """Training that must end with status in state."""
    run = bench.train(name, "tt", schedule, expect=status, args=args)
    rows = last_training(run.trace)
    order = state_order(rows[:, COL["state"]])
    got = int(run["model_train_status"])
    figures = {"status": got, "order": ">".join(str(x) for x in order), "words": int(run["model_train_words"]) // 2}
    passed = run.stopped is None and got == status and order[-1] == state
    return Result(name, "spec", passed, figures), rows


def timeout_case(bench, name, state, status, settings, args=()):
    return ending_case(bench, name, state, status, restart(bench.schedule(), settings), args)[0]


def wake_timeout(bench):
    s, c = bench.state, bench.status
    schedule = restart(bench.schedule(), dict(QUICK, TIMEOUT_WAKE=1))
    schedule.writes[-1] = (schedule.writes[-1][0], bench.addr["CONTROL"], 0x0005)
    schedule.at(WAKE_AT).write("CONTROL", 0x0001)
    run = bench.run_words("timeout_wake", "tt", schedule, WAKE_AT + 4000)
    rows = last_training(run.trace)
    order = state_order(rows[:, COL["state"]])
    idle_before = bool(np.any((rows[:, COL["state"]] == s["IDLE"]) & (rows[:, COL["word"]] < WAKE_AT)))
    got = int(run["model_run_status"])
    passed = (got == c["WAKE_TIMEOUT"] and idle_before
              and order[-4:] == [s["MISSION"], s["IDLE"], s["WAKE"], s["FAILED"]])
    return Result("timeout_wake", "spec", passed, {"status": got, "order": ">".join(str(x) for x in order),
                                                   "idle_before_wake": idle_before},
                  "train and idle set together, TIMEOUT_WAKE 1")


def case_timeouts(bench):
    s, c = bench.state, bench.status
    plan = (
        ("timeout_calibrate", "CALIBRATE", "CAL_TIMEOUT", {"TIMEOUT_CAL": 1}, (), "TIMEOUT_CAL 1"),
        ("timeout_lock", "LOCK", "LOCK_TIMEOUT", {"TIMEOUT_LOCK": 8}, (), "TIMEOUT_LOCK 8"),
        ("timeout_adapt", "ADAPT", "ADAPT_TIMEOUT", {"TIMEOUT_ADAPT": 8}, (), "TIMEOUT_ADAPT 8"),
        ("timeout_centre", "CENTRE", "CENTRE_TIMEOUT", {"TIMEOUT_CENTRE": 8}, (), "TIMEOUT_CENTRE 8"),
        ("timeout_check", "CHECK", "CHECK_TIMEOUT", {}, ("+pattern=prbs31",),
         "PRBS31 sent, PRBS7 checked, reset TIMEOUT_CHECK"),
    )
    results = []
    for name, state, status, settings, args, note in plan:
        result = guarded(name, "spec", lambda: timeout_case(bench, name, s[state], c[status],
                                                            dict(QUICK, **settings), args))
        result.note = result.note or f"{note}, quick settings"
        results.append(result)
    results.append(guarded("timeout_wake", "spec", lambda: wake_timeout(bench)))
    return results


# ------------------------------------------------------------------------------
# Retrain cases
# ------------------------------------------------------------------------------
@dataclass
class RetrainPlan:
    retrain_word: int                # model word of the first write of the retrain
    before: str                      # state and status the first training is left in
    before_status: str
    least: dict                      # logic words each training state takes, at least
    span: int                        # scan half-width (steps)
    depth: int                       # dither depth (steps)
    fresh: dict                      # trims at the end of a fresh calibration
    hold: int = 0                    # model words in FAILED ahead of the retrain, at least
    tolerance: int = TRIM_TOLERANCE


def judge_retrain(bench, name, rows, plan, note=""):
    """A retrain that runs every training state in full and moves nothing
    outside the state that owns it."""
    s, c = bench.state, bench.status
    at = int(np.searchsorted(rows[:, COL["word"]], plan.retrain_word))
    if at == 0 or at >= len(rows):
        raise BenchError(f"{name}: the trace does not span the retrain at word {plan.retrain_word}")
    first = rows[:at]
    again = last_training(rows[at:])
    figures = {"before": f"{int(first[-1, COL['state']])}/{int(first[-1, COL['status']])}"}
    failed_rows = int(np.sum(first[:, COL["state"]] == s["FAILED"]))
    before_ok = (first[-1, COL["state"]] == s[plan.before] and first[-1, COL["status"]] == c[plan.before_status]
                 and failed_rows >= plan.hold)
    if plan.hold:
        figures["failed_words"] = failed_rows // MODEL_WORDS

    # every state in full
    order = state_order(again[:, COL["state"]])
    figures["order"] = ">".join(str(x) for x in order)
    words = {}
    for state, begin, end in state_visits(again):
        for label in TRAINING_STATES:
            if state == s[label] and label not in words:
                words[label] = (end - begin + 1) // MODEL_WORDS
    short = [label for label in TRAINING_STATES if words.get(label, 0) < plan.least[label]]
    figures.update({"cal_words": words.get("CALIBRATE", 0), "centre_words": words.get("CENTRE", 0),
                    "short": ",".join(label.lower() for label in short) or "none"})

    # trims searched again
    visits = [v for v in state_visits(again) if v[0] == s["CALIBRATE"]]
    searched = False
    trim_gap = 255
    if visits:
        _, begin, end = visits[0]
        window = again[begin: end + LATENCY_ROWS + 1]
        searched = all(np.abs(window[:, COL[k]]).min() == 0 for k in SLICERS)
        codes = calibrated_codes(again, s["CALIBRATE"])
        trim_gap = max(abs(codes[k] - plan.fresh[k]) for k in SLICERS)
    figures.update({"searched": searched, "trim_gap": trim_gap})

    # scan of the separation
    centre = again[again[:, COL["state"]] == s["CENTRE"]]
    scan = 0
    if centre.size:
        gap = unwrapped((centre[:, COL["pi_x"]] - centre[:, COL["pi_d"]]) % 128)
        scan = int(gap.max() - gap.min())
    figures["scan_steps"] = scan

    # nothing outside its own state, FAILED included
    strays = stray_moves(rows, s)
    moved = separation_moves(rows, s["CENTRE"], plan.depth)
    figures.update({"stray_moves": len(strays),
                    "failed_moves": sum(1 for _, _, state in strays if state == s["FAILED"]),
                    "separation_moved": moved})
    if strays:
        word, column, state = strays[0]
        figures["first_stray"] = f"{column}@{word}/{state}"

    trained = again[-1, COL["state"]] == s["MISSION"] and again[-1, COL["status"]] == c["TRAINED"]
    figures["status"] = int(again[-1, COL["status"]])
    passed = (before_ok and order == [s[label] for label in TRAINING_ORDER] and not short
              and scan >= 2 * plan.span and searched and trim_gap <= plan.tolerance
              and not strays and moved == 0 and trained)
    return Result(name, "T3,U3", passed, figures, note)


def offset_args(offsets):
    return [f"+offset_{k}_mv={v:g}" for k, v in offsets.items()]


def register_values(bench, settings):
    """Register values of a training: the reset values under the case's settings."""
    names = ("DWELL", "CAL_WINDOW", "ACQ_SHIFT", "ACQ_LENGTH", "LMS_WINDOW", "LMS_BLOCK", "SCAN_SPAN",
             "SCAN_WINDOW", "CHECK_LENGTH", "DITHER")
    values = {name: bench.resets[f"{name}_RESET"] for name in names}
    values.update({name: value for name, value in settings.items() if name in values})
    return values


def fresh_training(bench):
    """Quick training with the calibration offsets, the retrain cases' reference."""
    if bench.fresh is None:
        run = bench.train("retrain_fresh", "tt", restart(bench.schedule(), QUICK),
                          args=offset_args(CAL_OFFSETS_MV))
        if run.stopped is not None or int(run["model_train_status"]) != bench.status["TRAINED"]:
            raise BenchError(f"retrain_fresh: training ended with status {int(run['model_train_status'])}")
        bench.fresh = run
    return bench.fresh


def retrain_case(bench, name, settings, before, before_status, change=None, hold=0, note=""):
    """First training on settings, then `change` and CONTROL 0 and 1 at RETRAIN_AT."""
    reference = calibrated_codes(last_training(fresh_training(bench).trace), bench.state["CALIBRATE"])
    change = change or {}
    s = restart(bench.schedule(), settings).at(RETRAIN_AT)
    s.settings(change)
    s.write("CONTROL", 0)
    s.write("CONTROL", 1)
    run = bench.run_words(name, "tt", s, RETRAIN_AT + RETRAIN_WORDS, args=offset_args(CAL_OFFSETS_MV))
    values = register_values(bench, dict(settings, **change))
    plan = RetrainPlan(RETRAIN_AT, before, before_status, least_words(values), values["SCAN_SPAN"],
                       values["DITHER"], reference, hold)
    return judge_retrain(bench, name, run.trace, plan, note)


def case_retrain(bench):
    centre_reset = bench.resets["TIMEOUT_CENTRE_RESET"]
    stuck = dict(QUICK, FORCE_TAP=1 << 9, OVERRIDE=1 << 10)
    plan = (
        ("retrain_after_mission", QUICK, "MISSION", "TRAINED", None, 0,
         "CONTROL 0 then 1 in mission"),
        ("retrain_after_cal_range", stuck, "FAILED", "CAL_RANGE", {"OVERRIDE": 0}, FAILED_HOLD,
         "pd forced high through the first calibration so every slicer holds one decision, released for the retrain"),
        ("retrain_after_timeout", dict(QUICK, TIMEOUT_CENTRE=8), "FAILED", "CENTRE_TIMEOUT",
         {"TIMEOUT_CENTRE": centre_reset}, FAILED_HOLD, f"TIMEOUT_CENTRE 8, then {centre_reset} for the retrain"),
    )
    results = []
    for name, settings, before, status, change, hold, note in plan:
        result = guarded(name, "T3,U3", lambda: retrain_case(bench, name, settings, before, status, change, hold,
                                                             f"{note}, quick settings, offsets 24 to 52 mV"))
        results.append(result)
    return results


# ------------------------------------------------------------------------------
# Status codes that end in equalisation and centring
# ------------------------------------------------------------------------------
def adapt_range(bench):
    records = bench.sets["tt"]
    fresh = fresh_training(bench)
    zero = calibrated_codes(last_training(fresh.trace), bench.state["CALIBRATE"])["e0"]
    ones = trim_level(records, int(fresh["model_train_trim_e0"])) - trim_level(records, zero)
    centre = float(np.interp(0.0, records["summer_dc_in"], records["summer_dc_out"]))

    # calibration in reach by half the ones level, dlev out of reach by as much
    offset = -(trim_level(records, 127) - centre - 0.5 * ones) * 1e3
    offsets = dict(CAL_OFFSETS_MV, e0=offset)
    result, _ = ending_case(bench, "adapt_range", bench.state["ADAPT"], bench.status["ADAPT_RANGE"],
                            restart(bench.schedule(), QUICK), offset_args(offsets))
    result.figures["offset_e0_mv"] = offset
    result.note = f"e0 offset {offset:.0f} mV, ones {ones * 1e3:.0f} mV above its zero, quick settings"
    return result


def no_eye(bench):
    s = bench.state
    start = first_word(last_training(fresh_training(bench).trace), s["CENTRE"])
    schedule = restart(bench.schedule(), QUICK).at(start + 4)
    forced = schedule.word
    schedule.write("FORCE_E", trim_word(127) | trim_word(127) << 8)
    schedule.write("OVERRIDE", (1 << 5) | (1 << 6))
    result, rows = ending_case(bench, "no_eye", s["CENTRE"], bench.status["NO_EYE"], schedule,
                               offset_args(CAL_OFFSETS_MV))
    at = rows[rows[:, COL["word"]] == forced]
    result.figures["forced_in_centre"] = bool(at.size) and int(at[0, COL["state"]]) == s["CENTRE"]
    result.passed = result.passed and result.figures["forced_in_centre"]
    result.note = "both error slicers forced to code 127 as centring starts, so no position is open"
    return result


def case_status(bench):
    return [guarded("adapt_range", "spec", lambda: adapt_range(bench)),
            guarded("no_eye", "spec", lambda: no_eye(bench))]


# ------------------------------------------------------------------------------
# Idle at a frequency offset
# ------------------------------------------------------------------------------
@dataclass
class IdlePlan:
    words: int                       # logic words of idle asked for
    latency: int                     # rows from a logic code to the trace
    frequency: float                 # the offset's steps a logic word
    wake_limit: int                  # logic words
    bits: int                        # bits counted after the wake
    clear_word: int                  # model word of the counter clear


def judge_idle(bench, name, run, plan, note=""):
    """pi_d follows the held integral alone through idle, and the wake relocks."""
    s, c = bench.state, bench.status
    rows = run.trace
    visits = [v for v in state_visits(rows) if v[0] == s["IDLE"]]
    if len(visits) != 1:
        return Result(name, "T6,U4,U5", False, {"idle_visits": len(visits)}, note)
    _, begin, end = visits[0]
    idle_words = (end - begin + 1) // MODEL_WORDS
    held = rows[min(begin + plan.latency, len(rows) - 1): end + 1 + plan.latency]

    # drift of pi_d against the held integral
    start = integral_of(run, "idle_start")
    finish = integral_of(run, "idle_end")
    slope = np.polyfit(held[:, COL["word"]] / MODEL_WORDS, unwrapped(held[:, COL["pi_d"]]), 1)[0]
    drift = slope * idle_words
    expected = start * idle_words
    codes_held = all(np.all(held[:, COL[k]] == held[0, COL[k]]) for k in SLICERS + ("tap",))

    # wake and the bits behind it
    after = rows[end + 1:]
    wake_words = int(np.sum(after[:, COL["state"]] == s["WAKE"])) // MODEL_WORDS
    cleared = rows[rows[:, COL["word"]] == plan.clear_word]
    in_mission = bool(cleared.size) and int(cleared[0, COL["state"]]) == s["MISSION"]
    bits = int(run["wake_bits_lo"]) + (int(run["wake_bits_hi"]) << 16)
    errors = int(run["wake_errors_lo"]) + (int(run["wake_errors_hi"]) << 16)
    order = state_order(after[:, COL["state"]])
    figures = {"idle_words": idle_words, "integral_steps": start, "pi_d_drift": round(drift, 2),
               "expected_drift": round(expected, 2), "integral_held": start == finish, "codes_held": codes_held,
               "after": ">".join(str(x) for x in order), "wake_words": wake_words, "bits": bits, "errors": errors}
    passed = (idle_words >= plan.words - 2 and abs(drift - expected) <= 1.0 and start == finish
              and abs(abs(start) - plan.frequency) <= FREQUENCY_TOLERANCE * plan.frequency and codes_held
              and order == [s["WAKE"], s["MISSION"]] and wake_words <= plan.wake_limit
              and int(rows[-1, COL["status"]]) == c["TRAINED"] and in_mission
              and errors == 0 and abs(bits - plan.bits) <= 64)
    return Result(name, "T6,U4,U5", passed, figures, note)


def case_idle(bench):
    name = "idle_300ppm"
    s = restart(bench.schedule(), QUICK_IDLE)
    s.at(IDLE_AT).write("CONTROL", 0x0005)
    s.at(IDLE_AT + IDLE_READ_GAP).write("COMMAND", 2)
    for part in ("LO", "MID", "HI"):
        s.read(f"INTEGRAL_{part}", f"idle_start_{part.lower()}")
    wake = IDLE_AT + IDLE_WORDS * MODEL_WORDS
    s.at(wake - IDLE_READ_GAP - WRITE_WORDS - 3 * READ_WORDS).write("COMMAND", 2)
    for part in ("LO", "MID", "HI"):
        s.read(f"INTEGRAL_{part}", f"idle_end_{part.lower()}")
    s.at(wake).write("CONTROL", 0x0001)
    clear = wake + WAKE_CLEAR
    s.at(clear).write("COMMAND", 1)
    s.at(clear + MISSION_WORDS).write("COMMAND", 2)
    for part in ("BITS_LO", "BITS_HI", "ERRORS_LO", "ERRORS_HI"):
        s.read(part, f"wake_{part.lower()}")
    run = bench.run_words(name, "tt", s, s.word + 20, [f"+ppm={IDLE_PPM:g}"])
    plan = IdlePlan(IDLE_WORDS, int(run["model_code_latency_words"]),
                    IDLE_PPM * 1e-6 * BITS_PER_WORD * STEPS_PER_UI, 16 * bench.resets["TIMEOUT_WAKE_RESET"],
                    MISSION_WORDS // MODEL_WORDS * BITS_PER_WORD, clear)
    return [judge_idle(bench, name, run, plan,
                       f"+{IDLE_PPM:g} ppm, {IDLE_WORDS} logic words of idle, quick settings but ACQ_LENGTH")]


# ------------------------------------------------------------------------------
# Trim lag at a dwell past the pipeline
# ------------------------------------------------------------------------------
def judge_lag(name, lagged, lag_free_runs, residuals, note=""):
    """Overshoot (codes, one row an offset, one column a slicer) of the lagged
    and lag-free searches, and the residuals at the reset dwell (LSB)."""
    lagged = np.asarray(lagged, dtype=float)
    lag_free_runs = np.asarray(lag_free_runs, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    if not lagged.size or lagged.shape != lag_free_runs.shape or not residuals.size:
        raise BenchError(f"{name}: the arms hold no matching searches")
    figures = {"lagged_mean_codes": float(lagged.mean()), "lag_free_mean_codes": float(lag_free_runs.mean()),
               "lag_free_max_codes": int(lag_free_runs.max()), "reset_dwell_lsb": float(np.abs(residuals).max())}
    passed = (figures["lag_free_max_codes"] == 0 and figures["lagged_mean_codes"] > figures["lag_free_mean_codes"]
              and figures["reset_dwell_lsb"] <= 1.0)
    return Result(name, "V3,T4", passed, figures, note)


def case_v3_lag(bench):
    name = "v3_lag_dwell"
    records = bench.sets["tt"]
    lag_free_set = lag_free(bench.paths["tt"], bench.folder / name)
    first = balance_points(records, {k: V3_OFFSET_MV for k in SLICERS})["d0"]
    step_mv = trim_lsb(records, crossing_code(records, first)) * 1e3
    reset_dwell = bench.resets["DWELL_RESET"]
    arms = {"reset": (reset_dwell, None), "lagged": (V3_LAG_DWELL, None), "lag_free": (V3_LAG_DWELL, lag_free_set)}
    overshoot = {"lagged": [], "lag_free": []}
    residuals = []
    for k in range(V3_LAG_OFFSETS):
        base = V3_OFFSET_MV + (k + 0.5) / V3_LAG_OFFSETS * step_mv
        offsets = {s: (base if i % 2 == 0 else -base) for i, s in enumerate(SLICERS)}
        for arm, (dwell, params) in arms.items():
            settings = dict(QUICK, DWELL=dwell, CAL_WINDOW=V3_WINDOW)
            run = bench.run_words(f"{name}_{arm}_{k}", "tt", restart(bench.schedule(), settings), V3_LAG_WORDS,
                                  offset_args(offsets) + ["+noise=0"], params)
            rows = last_training(run.trace)
            if bench.state["LOCK"] not in rows[:, COL["state"]]:
                raise BenchError(f"{name}_{arm}_{k}: calibration did not end within {V3_LAG_WORDS} words")
            if arm == "reset":
                residuals += [r for _, r in calibrated_residuals(bench, records, rows, offsets).values()]
            else:
                overshoot[arm].append(search_overshoot(records, rows_in(rows, bench.state["CALIBRATE"]), offsets))
    note = (f"DWELL {V3_LAG_DWELL} against {reset_dwell}, CAL_WINDOW {V3_WINDOW}, {V3_LAG_OFFSETS} offsets from "
            f"{V3_OFFSET_MV:g} mV across one {step_mv:.2f} mV step, noise off")
    return [judge_lag(name, overshoot["lagged"], overshoot["lag_free"], residuals, note)]


def case_prbs31(bench):
    s = restart(bench.schedule(), dict(QUICK, PRBS_MODE=1))
    clear = WAKE_AT
    s.at(clear).write("COMMAND", 1)
    s.at(clear + MISSION_WORDS).write("COMMAND", 2)
    for name in ("STATUS", "BITS_LO", "BITS_HI", "ERRORS_LO", "ERRORS_HI"):
        s.read(name, f"prbs31_{name.lower()}")
    run = bench.run_words("prbs31", "tt", s, s.word + 20, ["+pattern=prbs31"])
    rows = run.trace
    mission = rows[rows[:, COL["state"]] == bench.state["MISSION"]]
    in_mission = bool(mission.size) and mission[0, COL["word"]] < clear
    bits = int(run["prbs31_bits_lo"]) + (int(run["prbs31_bits_hi"]) << 16)
    errors = int(run["prbs31_errors_lo"]) + (int(run["prbs31_errors_hi"]) << 16)
    status_word = int(run["prbs31_status"])
    expected = MISSION_WORDS // 2 * 16
    figures = {"status": status_word & 0xF, "prbs_lock": (status_word >> 8) & 1, "bits": bits,
               "errors": errors, "bits_expected": expected}
    passed = (in_mission and status_word & 0xF == bench.status["TRAINED"] and (status_word >> 8) & 1 == 1
              and abs(bits - expected) <= 64 and errors == 0)
    return [Result("prbs31", "spec", passed, figures, "PRBS31 sent and checked, counters of the logic in mission")]


def case_registers(bench):
    s = bench.schedule()
    s.write("CONTROL", 0)
    expected = {}
    boost = bench.resets["BOOST1_RESET"] | bench.resets["BOOST2_RESET"] << 4

    # read-write registers, CONTROL last so that training stays off
    for name in [n for n in MASKS if n != "CONTROL"] + ["CONTROL"]:
        # The model holds the boost it was characterised at, so BOOST takes its reset value.
        values = (boost,) if name == "BOOST" else PATTERNS
        for i, value in enumerate(values):
            s.write(name, value)
            label = f"reg_{name.lower()}_{i}"
            s.read(name, label)
            expected[label] = value & MASKS[name]
    s.write("CONTROL", 0)
    s.write("OVERRIDE", 0)
    s.write("DITHER", 0)
    s.write("COMMAND", 3)
    s.read("COMMAND", "reg_command")
    expected["reg_command"] = 0

    # read-only registers keep their value under a write; unused addresses read 0
    known = set(bench.addr.values())
    readonly = [n for n, a in bench.addr.items() if n not in MASKS and n != "COMMAND"]
    for name in readonly:
        s.read(name, f"reg_{name.lower()}_before")
        s.write(name, 0xFFFF)
        s.read(name, f"reg_{name.lower()}_after")
    unused = [a for a in range(64) if a not in known]
    for address in unused:
        s.writes.append((s.word, address, 0xFFFF))
        s.word += WRITE_WORDS
        s.reads.append((s.word, address, f"reg_unused_{address}"))
        s.word += READ_WORDS
        expected[f"reg_unused_{address}"] = 0

    run = bench.run_words("registers", "tt", s, s.word + 20)
    wrong = [label for label, value in expected.items() if int(run[label]) != value]
    wrong += [f"reg_{n.lower()}" for n in readonly
              if int(run[f"reg_{n.lower()}_before"]) != int(run[f"reg_{n.lower()}_after"])]
    figures = {"read_write": len(MASKS) + 1, "read_only": len(readonly), "unused": len(unused),
               "mismatches": len(wrong)}
    if wrong:
        figures["first"] = wrong[0]
    return [Result("registers", "spec", not wrong, figures, "BOOST written with its reset value")]


CASES_RUN = (
    ("reset", case_reset),
    ("s2", case_s2),
    ("r3_ss", lambda b: case_r3(b, "ss")),
    ("r3_ff", lambda b: case_r3(b, "ff")),
    ("l2", case_l2),
    ("r5", case_r5),
    ("cal_range", case_cal_range),
    ("v3", case_v3),
    ("r9", case_r9),
    ("timeout", case_timeouts),
    ("retrain", case_retrain),
    ("status", case_status),
    ("idle", case_idle),
    ("v3_lag", case_v3_lag),
    ("prbs31", case_prbs31),
    ("registers", case_registers),
)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", default=str(CASES), help="folder of params_tt/ss/ff.txt")
    parser.add_argument("--folder", default=None, help="run folder")
    parser.add_argument("--binary", default=str(BINARY))
    parser.add_argument("--only", nargs="*", default=None, help="groups to run, for work by hand")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        bench = Bench(folder, args.cases, args.binary)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        print(f"logic_cpu_s = {cpu_seconds():.2f}")
        return 2

    results = []
    for group, run in CASES_RUN:
        if args.only is not None and group not in args.only:
            continue
        try:
            results += run(bench)
        except BenchError as error:
            results.append(unrun(group, "-", error))
        print(f"logic: {group} done", file=sys.stderr, flush=True)

    text, code = report(results, bench.unknown_outputs, cpu_seconds())
    print(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
