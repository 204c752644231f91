# ==============================================================================
# characterise.py -- block characterisation for the real-number model
# ==============================================================================
"""Characterise the blocks at one corner and write the model's params.txt.

Importable as characterise(header, cells, corner, folder, vdd, boost1, boost2);
by hand:

    characterise.py --corner tt --folder F [--cells FILE] [--boost1 N --boost2 N]

Inside a signoff command bench the corner header, the blocks and the run
folder come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, kickback, measure, spice, taps  # noqa: E402

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "char"
RX_PKG = ROOT / "rtl" / "rx_pkg.sv"

UI = bench.UI
CYCLE = bench.CYCLE
STEPS = bench.STEPS
STEP = CYCLE / STEPS

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
TX_START = 0.2e-9
CLOCK_FIRST_RISE = 20e-12
WORKERS = 2

PULSE_DT = 1e-12
PULSE_MAX_STEP = "2p"              # within 0.06 mV of a 1 ps step
PULSE_LEAD = 3 * UI                # kept ahead of the onset
PULSE_LENGTH = 2.0e-9              # 24 UI from the start of the record
PULSE_SAMPLES = int(round(PULSE_LENGTH / PULSE_DT)) + 1
PULSE_AFTER = 2.0e-9               # simulated after the launch and the line delay
PULSE_ONSET = 0.01                 # onset: first sample past 1 % of the peak

SUMMER_SPAN = 0.4                  # DC curve over +-0.4 V differential
SUMMER_DC_STEP = 5e-3
SUMMER_STEER = 0.3                 # main pair held to one side, 95 % of the output at 0.4 V
SUMMER_STEP = 0.1                  # delay step, +-0.1 V at the input

# Output resistance of a slicer's driver where it is not measured: about the
# summer's load resistor, and the CTLE stage's 420 ohm load.
R_SUMMER_OUT = "{1.9k*rscale}"
R_CTLE_OUT = "{420*rscale}"
SLICER_INPUT = 0.03                # static differential on the load slicers
BUFFER_DELAY = 20e-12              # clk_buf delay from the bench clock, roughly

APERTURE_EDGE_NO = 2               # the first edge primes the slicer and its clock
APERTURE_SPAN = 35e-12             # bisection bracket either side of the pin
APERTURE_TRIES = 9
APERTURE_READ = 40e-12             # decision read this long after the pin
APERTURE_SWING_SUMMER = 0.02       # at the summer input
APERTURE_SWING_CTLE = 0.025        # at the edge slicer input

# The trim is measured on the positive sign at the knots; the negative codes
# check that the table is odd and smooth between the knots.
TRIM_KNOTS = (1, 24, 48, 72, 99, 127)
TRIM_CHECKS = (-36, -86)
TRIM_TRIES = 8
TRIM_EDGE_NO = 2
TRIM_READ = 30e-12
TRIM_RATIO = (1.0, 4.5)            # first bracket, threshold over ladder voltage
TRIM_BELOW = 0.08                  # later brackets about the threshold that the
TRIM_ABOVE = 0.25                  # ratio of the knot below predicts; the trim
TRIM_FLOOR = 0.5e-3                # is expansive, so more room above
TRIM_WIDE = 0.65
TRIM_STEP_AT = 1e-9
TRIM_SETTLE = 80e-9
# With the lane's wires on the slicer inputs a 50 ps step stops with
# 'timestep too small' at node inp at every corner; 10 ps gives the same tau.
TRIM_SETTLE_STEP = "10p"

SWEEP_SETTLE = 1                   # cycles at code 0 before the first step
# Every coarse carry and quadrant step is held and taken in its second
# cycle, where the slow corner leaves up to half a step in the first; the
# others are taken in their first, which the held fine codes bound.
SWEEP_CARRY = 8
SWEEP_HOLDS = tuple(range(0, STEPS, SWEEP_CARRY)) + (20, 47, 84, 111)
SWEEP_MAX_STEP = "2p"
SWEEP_SLICERS = 0                  # real slicers a line, the rest as their pin
SWEEP_TAIL = 2.5                   # cycles after the last launch
SWEEP_MOVED = 0.1e-12              # a code step moves an edge by more than this
PATHS_AGREE = 0.05e-12             # edge-minus-data offset over the last two edges

PINS_EDGE_NO = 2

# Stated figures. ngspice's devices are silent in transient, so the slicer
# noise is stated; the word and code latencies follow from the deserialiser's
# and interpolator's clocking (words change on the falling edge of clk_word
# and are taken on the next clk_logic edge; a code launched on the rising edge
# of clk_logic is taken in while ld is low and retimed within a 6 GHz cycle).
SLICER_NOISE = 1.0e-3
DESER_LATENCY = 0.5
CODE_LATENCY = 1.0

# The odd summer's input ramps through the eye's levels with the previous
# bit at one and then at zero, set by the even data slicer through the real
# tap lines.
KICK_TAP = 8                       # trained taps are 7 to 9 at every corner
KICK_ERROR_CODE = 40               # error slicers near the trained dlev
KICK_HOLD = 0.1                    # even summer input, holds its slicer's decision
KICK_HALF = 0.06                   # ramp half span at the odd summer input
KICK_CYCLES = 12                   # a state
KICK_MAX_STEP = "1p"               # within 0.1 mV of a 0.5 ps step on the steps
KICK_READ = 80e-12                 # decision read after the crossing


class CharacteriseError(RuntimeError):
    """A characterisation that cannot be completed or trusted."""


# ------------------------------------------------------------------------------
# Boost codes from the logic's reset values
# ------------------------------------------------------------------------------
def boost_resets(path=RX_PKG):
    """BOOST1_RESET and BOOST2_RESET from the logic package."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} does not exist")
    text = path.read_text()
    values = []
    for name in ("BOOST1_RESET", "BOOST2_RESET"):
        found = re.findall(rf"localparam\s+logic\s*\[2:0\]\s*{name}\s*=\s*3'd([0-7])\s*;", text)
        if len(found) != 1:
            raise CharacteriseError(f"{path}: no single 3-bit {name}")
        values.append(int(found[0]))
    return tuple(values)


# ------------------------------------------------------------------------------
# Decks and their printed rows
# ------------------------------------------------------------------------------
def fill(body, fields):
    """Replace every @NAME@ field; a field left over fails."""
    for key, value in fields.items():
        body = body.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z][A-Z0-9_]*)@", body)))
    if left:
        raise CharacteriseError(f"deck fields not filled: {', '.join(left)}")
    return body


def rows(text, tag, width):
    """Number rows that a deck echoed as 'tag v1 v2 ...'."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise CharacteriseError(f"row '{line.strip()}' does not hold {width} numbers")
        try:
            values = [float(w) for w in words[1:]]
        except ValueError as exc:
            raise CharacteriseError(f"garbled row '{line.strip()}'") from exc
        if not all(math.isfinite(v) for v in values):
            raise CharacteriseError(f"row '{line.strip()}' holds a non-finite value")
        found.append(values)
    if not found:
        raise CharacteriseError(f"no {tag} rows")
    return np.array(found)


def seconds(value):
    return f"{value:.6e}"


def farads(value):
    return f"{value:.4e}"


def wrap(x, period=CYCLE):
    return np.mod(x, period)


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------
def pulse_window(t, signals, launch, dt=PULSE_DT, lead=PULSE_LEAD, length=None):
    """Common sample grid of several pulse responses.

    The onset is the first instant at which any response leaves its value at
    time zero by PULSE_ONSET of its own peak; the grid starts lead before it,
    on a multiple of dt from the launch. Returns (t0 from the launch, arrays
    with the time-zero value taken off).
    """
    t = np.asarray(t, dtype=float)
    onset = None
    clean = []
    for v in signals:
        v = np.asarray(v, dtype=float) - float(v[0])
        peak = np.max(np.abs(v))
        if peak <= 0:
            raise CharacteriseError("a pulse response never leaves its starting level")
        first = t[np.argmax(np.abs(v) > PULSE_ONSET * peak)]
        onset = first if onset is None else min(onset, first)
        clean.append(v)
    start = launch + math.floor((onset - lead - launch) / dt) * dt
    if start < t[0]:
        raise CharacteriseError("pulse onset too early for its lead")
    end = t[-1] if length is None else start + length
    count = int(math.floor((min(end, t[-1]) - start) / dt + 1e-6)) + 1
    grid = start + np.arange(count) * dt
    return start - launch, [measure.sample(t, v, grid) for v in clean]


def fft_length(samples):
    n = 1
    while n < 2 * samples:
        n *= 2
    return n


def linear_response(y, dt, h):
    """Response of a linear block to y, from its transfer h on the rfft bins
    of a record fft_length(len(y)) long; h[0] is the DC gain."""
    y = np.asarray(y, dtype=float)
    n = fft_length(y.size)
    h = np.asarray(h, dtype=complex)
    if h.size != n // 2 + 1:
        raise CharacteriseError(f"transfer holds {h.size} bins, {n // 2 + 1} wanted")
    spectrum = np.fft.rfft(y, n) * h
    return np.fft.irfft(spectrum, n)[:y.size]


def transfer_bins(freq, h, samples, dt):
    """Transfer on the rfft bins of linear_response, from an AC run on those
    bins above DC; the DC bin takes the real part of the lowest one."""
    n = fft_length(samples)
    bins = np.fft.rfftfreq(n, dt)
    freq = np.real(np.asarray(freq))
    h = np.asarray(h, dtype=complex)
    if freq.size != bins.size - 1 or not np.allclose(freq, bins[1:], rtol=1e-6):
        raise CharacteriseError("the AC run is not on the pulse record's bins")
    return np.concatenate([[h[0].real], h])


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------
def summer_curve(vin, vout):
    """Sorted DC curve, gain at zero input, clip and end slope over gain."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise CharacteriseError("summer DC curve has too few or repeated points")
    if not vin[0] < 0 < vin[-1]:
        raise CharacteriseError("summer DC curve does not span zero")
    slope = np.gradient(vout, vin)
    gain = float(np.interp(0.0, vin, slope))
    if gain <= 0:
        raise CharacteriseError("summer DC curve does not rise through zero")
    clip = float(min(vout[-1], -vout[0]))
    end = float(max(abs(slope[0]), abs(slope[-1])) / gain)
    return vin, vout, gain, clip, end


def by_code(codes, values):
    """Values indexed by tap code; every code 0 to 31 exactly once."""
    codes = np.rint(np.asarray(codes, dtype=float)).astype(int)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or sorted(codes.tolist()) != list(range(32)):
        raise CharacteriseError("tap sweep does not cover codes 0 to 31 once each")
    out = np.empty(32)
    out[codes] = values
    return out


def swing_crossings(t, v, rising, fraction=0.5):
    """Zero crossings of v that belong to a whole swing, from beyond
    -fraction of its largest excursion to beyond +fraction (or the reverse
    when falling), each the last crossing before the far level is reached."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise CharacteriseError("step waveform is garbled")
    level = fraction * float(np.max(np.abs(v)))
    if level <= 0:
        raise CharacteriseError("step waveform never leaves zero")
    sign = 1.0 if rising else -1.0
    x = sign * v
    times = []
    armed = False
    for i in range(t.size):
        if x[i] < -level:
            armed = True
        elif x[i] > level and armed:
            # last zero crossing before the far level
            j = i
            while j > 0 and x[j - 1] > 0:
                j -= 1
            if j > 0:
                times.append(t[j - 1] + (0 - x[j - 1]) * (t[j] - t[j - 1]) / (x[j] - x[j - 1]))
            armed = False
    return np.asarray(times)


def step_delay(t, vin, vout):
    """Mean delay from each whole swing of vin through zero to the next of
    vout in the same direction. The step starts at zero, so a start at zero
    and a stray output glitch are not swings."""
    delays = []
    for rising in (True, False):
        inputs = swing_crossings(t, vin, rising)
        outputs = swing_crossings(t, vout, rising)
        for x in inputs:
            later = outputs[outputs > x]
            if later.size:
                delays.append(later[0] - x)
    if len(delays) < 2:
        raise CharacteriseError("the summer step gave no rising and falling delay")
    return float(np.mean(delays))


# ------------------------------------------------------------------------------
# Slicer aperture and trim
# ------------------------------------------------------------------------------
def aperture(tries):
    """Offset of the sampling instant from the clock pin's crossing.

    Each try holds (step time, input crossing, clock crossing, seen), where
    seen is 1 when the decision still showed the level before the step. The
    instant lies between the latest input crossing not seen and the earliest
    one seen, both taken against their clock crossing.
    """
    tries = np.asarray(tries, dtype=float)
    if tries.ndim != 2 or tries.shape[1] != 4:
        raise CharacteriseError("aperture tries are garbled")
    x = tries[:, 1] - tries[:, 2]
    seen = tries[:, 3] > 0.5
    if not np.any(seen) or np.all(seen):
        raise CharacteriseError("the aperture bisection never saw both decisions")
    before, after = x[~seen].max(), x[seen].min()
    if before >= after:
        raise CharacteriseError("aperture decisions overlap: "
                                f"{before * 1e12:.2f} ps missed, {after * 1e12:.2f} ps seen")
    return float((before + after) / 2), float(after - before)


def thresholds(table):
    """Threshold of each threshold row (code, last driver level decided 0
    and 1, slicer input at those two tries, bracket ends never left).

    The threshold is the driver's level, the output it gives with its
    slicers idle, which is what the model compares. Returns the thresholds
    and the codes whose bisection stayed at an end of its bracket, which
    missed the threshold.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 6:
        raise CharacteriseError("threshold rows are garbled")
    out, missed = {}, []
    for code, lo, hi, seen_lo, seen_hi, ends in table:
        c = int(round(code))
        if ends > 0:
            missed.append(c)
            continue
        if not (lo < hi and seen_lo < seen_hi):
            raise CharacteriseError(f"trim code {c}: slicer input does not rise across the threshold")
        out[c] = (lo + hi) / 2
    return out, missed


def ladder(codes, volts):
    """Auxiliary-pair voltage per signed code from the ladder sweep."""
    codes = np.rint(np.asarray(codes, dtype=float)).astype(int)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or sorted(codes.tolist()) != list(range(-127, 128)):
        raise CharacteriseError("ladder sweep does not cover codes -127 to 127 once each")
    return dict(zip(codes.tolist(), volts.tolist()))


def trim_table(volts, measured, knots=TRIM_KNOTS):
    """Threshold of every code from -127 to 127.

    The threshold against ladder voltage is taken as odd, through the
    positive knots and their mirror images, by a cubic spline. Returns the
    codes, the table and, for every measured code that is not a knot, the
    table's error against it.
    """
    chosen = sorted(k for k in knots if k > 0)
    if len(chosen) < 3 or len(chosen) != len(knots):
        raise CharacteriseError("the trim needs three or more positive knots")
    for k in chosen:
        if k not in measured:
            raise CharacteriseError(f"no threshold at knot {k}")
    x = np.array([volts[k] for k in chosen])
    y = np.array([measured[k] for k in chosen])
    if np.any(np.diff(x) <= 0) or x[0] <= 0:
        raise CharacteriseError("ladder voltage does not rise with the code")
    mapping = CubicSpline(np.concatenate([-x[::-1], [0.0], x]), np.concatenate([-y[::-1], [0.0], y]))
    codes = np.arange(-127, 128)
    table = mapping(np.array([volts[c] for c in codes]))
    errors = {c: float(table[c + 127] - v) for c, v in measured.items() if c not in chosen}
    return codes, table, errors


def first_order_tau(t, v, t_step):
    """Time constant of a first-order fit to a step response.

    The residual to the final value, normalised, is fitted in log between
    90 % and 5 % of the step.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = v[t < t_step]
    if before.size == 0:
        raise CharacteriseError("no samples before the step")
    start, final = before[-1], v[-1]
    if abs(final - start) <= 0:
        raise CharacteriseError("the step moved nothing")
    r = (final - v) / (final - start)
    keep = (t > t_step) & (r < 0.9) & (r > 0.05)
    if np.count_nonzero(keep) < 5:
        raise CharacteriseError("too few samples in the fit window of the settling")
    slope = np.polyfit(t[keep], np.log(r[keep]), 1)[0]
    if slope >= 0:
        raise CharacteriseError("the step response does not settle")
    return float(-1 / slope)


# ------------------------------------------------------------------------------
# Interpolator sweep
# ------------------------------------------------------------------------------
def quadrant(code):
    return (int(code) >> 5) & 3


def sweep_plan(settle=SWEEP_SETTLE, holds=SWEEP_HOLDS, first_rise=CLOCK_FIRST_RISE):
    """Codes of the sweep, one a 6 GHz cycle, and their launch times.

    Slot 0 is the code from time zero; the others launch half a cycle ahead
    of the retime pulse that takes them. That pulse follows the rise of the
    later of the quadrant's two inputs, so it moves a quarter cycle later at
    every quadrant step, and the launches move with it. The sweep runs 0 to
    127 and back to 0; the hold codes are launched twice, code 0 on its
    return.
    """
    codes = [0] * (settle + 1)
    for c in list(range(1, STEPS)) + [0]:
        codes.append(c)
        if c in holds:
            codes.append(c)
    middle = first_rise + bench.EDGE / 2
    launches = [0.0]
    turns = 0
    for j in range(1, len(codes)):
        if j >= 2 and quadrant(codes[j - 1]) == (quadrant(codes[j - 2]) + 1) % 4:
            turns += 1
        launches.append(middle + j * CYCLE + CYCLE / 2 + (1 + turns) * CYCLE / 4)
    return codes, launches


def code_edges(crossings, codes, launches, settle=SWEEP_SETTLE):
    """Crossing time of each launch slot from the first change on.

    The first step of the code moves the edge later. The first edge after
    that step's launch that lies later than the edge before it by more than
    SWEEP_MOVED fixes where a slot's edge lies after its launch; the start-up
    edges before it only move earlier. Every slot then takes the first edge
    half a cycle ahead of that. Returns {slot: time}.
    """
    crossings = np.asarray(crossings, dtype=float)
    first = settle + 1
    if codes[first] == codes[first - 1]:
        raise CharacteriseError("the sweep's first slot after settling is no step")
    if np.count_nonzero(crossings < launches[first]) < 2:
        raise CharacteriseError("too few edges before the first step")
    start = np.count_nonzero(crossings < launches[first]) - 1
    moves = (np.diff(crossings[start:]) - CYCLE + CYCLE / 2) % CYCLE - CYCLE / 2
    later = np.nonzero(moves > SWEEP_MOVED)[0]
    if later.size == 0:
        raise CharacteriseError("no edge moved later after the first step")
    offset = crossings[start + 1 + later[0]] - launches[first]
    if not 0 < offset < 3 * CYCLE:
        raise CharacteriseError(f"first moved edge {offset * 1e12:.1f} ps after its launch")
    window = offset - CYCLE / 2
    edges = {}
    for j in range(first, len(codes)):
        after = crossings[crossings >= launches[j] + window]
        if after.size == 0 or after[0] > launches[j] + window + 1.5 * CYCLE:
            raise CharacteriseError(f"sweep slot {j} (code {codes[j]}) has no edge")
        edges[j] = after[0]
    times = np.array([edges[j] for j in sorted(edges)])
    gaps = np.diff(times)
    if np.any(gaps < 0.6 * CYCLE) or np.any(gaps > 1.6 * CYCLE):
        raise CharacteriseError("sweep slots do not map one edge each")
    return edges


def code_table(edges, codes):
    """Edge of every code from its last slot, and each held code's
    second-minus-first change in phase, {code: change}.

    A held code takes its second cycle; the others have one. A held fine
    code that moves by half a step or more shows that the edges do not
    settle within a cycle, or that the slots were read a cycle off, and
    fails; the carries are taken in their second cycle and not held to it.
    """
    last_slot = {}
    changes = {}
    for j in sorted(edges):
        c = codes[j]
        if codes[j - 1] == c and (j - 1) in edges:
            changes[c] = (edges[j] - edges[j - 1] - CYCLE + CYCLE / 2) % CYCLE - CYCLE / 2
        last_slot[c] = edges[j]
    missing = sorted(set(range(STEPS)) - set(last_slot))
    if missing:
        raise CharacteriseError(f"the sweep has no edge for {len(missing)} codes, first {missing[0]}")
    for c, change in changes.items():
        if c % SWEEP_CARRY and abs(change) >= STEP / 2:
            raise CharacteriseError(f"held code {c} moves its edge by {change * 1e12:.2f} ps in its second cycle")
    return np.array([last_slot[c] for c in range(STEPS)]), changes


def unwrapped(instants):
    """Instants unwrapped over the codes, as the model reads them."""
    out = [instants[0]]
    for x in instants[1:]:
        out.append(out[-1] + (x - out[-1] + UI) % CYCLE - UI)
    return np.array(out)


def step_range(instants):
    steps = np.diff(unwrapped(instants))
    return float(steps.min()), float(steps.max())


def spacing_worst(even, odd):
    """Odd-after-even spacing farthest from one UI, over the codes."""
    spacing = wrap(np.asarray(odd) - np.asarray(even))
    i = int(np.argmax(np.abs(spacing - UI)))
    return float(spacing[i]), float(spacing.min()), float(spacing.max())


def last_before(crossings, when, count=1):
    """The last count crossings before an instant."""
    crossings = np.asarray(crossings, dtype=float)
    found = crossings[crossings < when][-count:]
    if found.size < count:
        raise CharacteriseError(f"fewer than {count} edges before {when * 1e12:.1f} ps")
    return found


def path_offset(data, edge, when):
    """Edge line minus data line over the last two edges before an instant;
    the two must agree within PATHS_AGREE."""
    d = last_before(edge, when, 2) - last_before(data, when, 2)
    d = (d + CYCLE / 2) % CYCLE - CYCLE / 2
    if abs(d[1] - d[0]) > PATHS_AGREE:
        raise CharacteriseError(f"edge and data lines still part by {abs(d[1] - d[0]) * 1e12:.3f} ps an edge")
    return float(d[1])


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
PULSE = "pulse"
RECORDS = [
    ("corner_vdd", 1), ("ui", 1), ("tx_start", 1), ("clock_first_rise", 1), ("boost", 2),
    ("pulse_dt", 1), ("pulse_t0", 1), ("pulse_in", PULSE), ("pulse_out", PULSE),
    ("pulse_pad", PULSE), ("summer_dc_in", 0), ("summer_dc_out", "summer_dc_in"),
    ("summer_delay", 1), ("h1_balanced", 32), ("h1_steered", 32),
    ("trim_code", 0), ("trim_data_v", "trim_code"), ("trim_edge_v", "trim_code"), ("trim_tau", 1),
    ("inst_data_even", STEPS), ("inst_data_odd", STEPS), ("inst_edge_even", STEPS),
    ("inst_edge_odd", STEPS), ("slicer_noise", 1), ("slicer_kick_gain", 1),
    ("deser_latency_words", 1), ("code_latency_words", 1),
]


def check_records(records):
    """Every record present, of its length and finite. A count of 0 asks for
    at least two values; a name asks for that record's length."""
    sizes = {}
    for name, want in RECORDS:
        if name not in records:
            raise CharacteriseError(f"no record {name}")
        values = np.asarray(records[name], dtype=float).reshape(-1)
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"record {name} holds a non-finite value")
        if want == PULSE:
            want = "pulse_in" if name != "pulse_in" else 0
        if isinstance(want, str):
            want = sizes[want]
        if want == 0 and values.size < 2:
            raise CharacteriseError(f"record {name} is too short")
        if want and values.size != want:
            raise CharacteriseError(f"record {name} holds {values.size} values, {want} wanted")
        sizes[name] = values.size
    extra = sorted(set(records) - {name for name, _ in RECORDS})
    if extra:
        raise CharacteriseError(f"unknown records: {', '.join(extra)}")


def write_params(path, records, comments=()):
    check_records(records)
    lines = [f"# {c}" for c in comments]
    for name, _ in RECORDS:
        values = np.asarray(records[name], dtype=float).reshape(-1)
        lines.append(f"{name} {values.size} " + " ".join(f"{v:.9g}" for v in values))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Records of a parameter file; fails on a garbled, missing, short,
    repeated or non-finite record."""
    records = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        name = words[0]
        if name in records:
            raise CharacteriseError(f"{path}:{number}: record {name} given twice")
        try:
            count = int(words[1])
            values = [float(w) for w in words[2:]]
        except (IndexError, ValueError) as exc:
            raise CharacteriseError(f"{path}:{number}: garbled record {name}") from exc
        if count < 1 or len(values) != count:
            raise CharacteriseError(f"{path}:{number}: record {name} holds {len(values)} of {count} values")
        records[name] = np.array(values)
    check_records(records)
    return records


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------
def channel_delay():
    """Line delay of the generated channel, from its header."""
    for line in (ROOT / "spice" / "channel.sp").read_text().splitlines()[:30]:
        if "line delay" in line:
            return float(line.split()[-2]) * 1e-12
    raise CharacteriseError("spice/channel.sp gives no line delay")


def nodes(value, width):
    return " ".join("vdd" if b else "0" for b in bench.bits_of(value, width))


def input_pair(prefix, common, differential, resistance):
    """Static differential level on a slicer input pair, through the driving
    block's output resistance."""
    return "\n".join([
        f"v{prefix}ps {prefix}ps 0 {common + differential / 2:.6f}",
        f"v{prefix}ns {prefix}ns 0 {common - differential / 2:.6f}",
        f"r{prefix}p {prefix}ps {prefix}p {resistance}",
        f"r{prefix}n {prefix}ns {prefix}n {resistance}",
    ])


# ------------------------------------------------------------------------------
# Loads as in the lane
# ------------------------------------------------------------------------------
WIRE = "{cwire*cscale}"
WIRE_DFE = "{cwire*cscale*wscale_dfe}"
TAP_GATE = "{2.6f*cscale}"         # tap pair and its dummy, 1.3 fF each
DESER_PIN = "{1f*cscale}"


def wires(nets, dfe=False):
    """The lane's wire capacitor on each net; dfe for the summer outputs
    and the tap lines, which the wire-load study doubles."""
    value = WIRE_DFE if dfe else WIRE
    return "\n".join(f"cw{net} {net} 0 {value}" for net in nets)


def slicer_outputs(names, feedback):
    """Loads on slicer outputs as in the lane. A data slicer's feedback pair
    is a tap line, with the gates of the opposite summer's tap pair and its
    dummy; the other slicers leave theirs unused. q drives a deserialiser
    input and qb nothing."""
    lines = []
    for name in names:
        fb = (f"f{name}p", f"f{name}n")
        if name in feedback:
            lines += [f"c{name}fp f{name}p 0 {TAP_GATE}", f"c{name}fn f{name}n 0 {TAP_GATE}",
                      wires(fb, dfe=True)]
        else:
            lines.append(wires(fb))
        lines += [f"c{name}q q{name} 0 {DESER_PIN}", wires((f"q{name}", f"q{name}b"))]
    return "\n".join(lines)


class Runner:
    """Composes and runs the characterisation decks of one corner."""

    def __init__(self, header, cells, corner, folder, vdd):
        self.header, self.cells, self.corner, self.vdd = header, cells, corner, vdd
        self.folder = Path(folder)
        self.lane = (ROOT / "spice" / "rx_lane.sp").read_text()

    def run(self, deck, name, fields, before=""):
        body = fill((DECKS / f"{deck}.cir").read_text(), fields)
        text = spice.compose(before + body, self.corner, [], title=name.replace("_", " "),
                             header_text=self.header, cells=self.cells)
        where = self.folder / name
        figures = spice.run(text, where, name)
        return where, (where / f"{name}.log").read_text(errors="replace"), figures

    def clock_fields(self):
        return {"CLOCK_START": seconds(CLOCK_FIRST_RISE), "EDGE": seconds(bench.EDGE),
                "HIGH": seconds(CYCLE / 2 - bench.EDGE), "PERIOD": seconds(CYCLE)}

    # Front end ----------------------------------------------------------------
    def frontend_fields(self, boost1, boost2, analysis):
        return {"TRANSMITTER": bench.transmitter([1], TX_START, return_to_zero=True),
                "AC_CAP": f"{bench.AC_CAP:g}", "BOOST1": nodes(boost1, 3),
                "BOOST2": nodes(boost2, 3), "ANALYSIS": analysis,
                "SLICER_OUTPUTS": slicer_outputs(("d0", "e0", "d1", "e1", "x0", "x1"), ("d0", "d1"))}

    def operating_point(self, boost1, boost2):
        analysis = "\n".join([
            ".control", "op",
            "let ctle_cm = (v(c2p) + v(c2n)) / 2",
            "let summer_cm = (v(s0p) + v(s0n)) / 2",
            "print ctle_cm summer_cm", "rusage time", ".endc"])
        channel = (ROOT / "spice" / "channel.sp").read_text()
        _, _, fig = self.run("frontend", "operating_point",
                             self.frontend_fields(boost1, boost2, analysis), channel)
        for key in ("ctle_cm", "summer_cm"):
            if key not in fig:
                raise CharacteriseError(f"operating point printed no {key}")
        return fig

    def pulse(self, boost1, boost2, start=None):
        """Pulse responses on their own grid, or, with start, on the grid
        that starts there after the launch."""
        stop = TX_START + channel_delay() + PULSE_AFTER
        analysis = "\n".join([
            f".tran 1p {seconds(stop)} 0 {PULSE_MAX_STEP}", ".control", "run",
            "write pulse.raw v(c2p) v(c2n) v(s0p) v(s0n) v(padp) v(padn)",
            "rusage time", ".endc"])
        channel = (ROOT / "spice" / "channel.sp").read_text()
        where, _, _ = self.run("frontend", "pulse", self.frontend_fields(boost1, boost2, analysis), channel)
        w = spice.read_raw(where / "pulse.raw")
        waves = [w["v(c2p)"] - w["v(c2n)"], w["v(s0p)"] - w["v(s0n)"], w["v(padp)"] - w["v(padn)"]]
        if start is None:
            t0, (y_in, y_out, y_pad) = pulse_window(w["time"], waves, TX_START, length=PULSE_LENGTH)
        else:
            t0 = start
            grid = TX_START + start + PULSE_DT * np.arange(PULSE_SAMPLES)
            y_in, y_out, y_pad = (measure.sample(w["time"], v - v[0], grid) for v in waves)
        if y_in.size != PULSE_SAMPLES:
            raise CharacteriseError(f"pulse record holds {y_in.size} samples, {PULSE_SAMPLES} wanted")
        return {"t0": t0, "in": y_in, "out_full": y_out, "pad": y_pad}

    # Summer -------------------------------------------------------------------
    def summer(self, op):
        n = fft_length(PULSE_SAMPLES)
        df = 1 / (n * PULSE_DT)
        fields = {"VCM": f"{op['ctle_cm']:.6f}", "STEP_LOW": f"{-SUMMER_STEP:g}",
                  "STEP_HIGH": f"{SUMMER_STEP:g}", "DC_LOW": f"{-SUMMER_SPAN:g}",
                  "DC_HIGH": f"{SUMMER_SPAN:g}", "DC_STEP": f"{SUMMER_DC_STEP:g}",
                  "AC_POINTS": str(n // 2),
                  "AC_START": f"{df:.9e}", "AC_STOP": f"{df * (n // 2):.9e}",
                  "SLICER_OUTPUTS": slicer_outputs(("d", "e"), ("d",))}
        where, log, _ = self.run("summer", "summer", fields)
        dc = spice.read_raw(where / "summer_dc.raw")
        vin, vout, gain, clip, end = summer_curve(dc["v(inp)"] - dc["v(inn)"], dc["v(outp)"] - dc["v(outn)"])
        balanced, plus, minus = taps.h1_tables(self.tap_rows(op))
        ac = spice.read_raw(where / "summer_ac.raw")
        h = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp)"] - ac["v(inn)"])
        step = spice.read_raw(where / "summer_step.raw")
        delay = step_delay(step["time"], step["v(inp)"] - step["v(inn)"], step["v(outp)"] - step["v(outn)"])
        return {"in": vin, "out": vout, "gain": gain, "clip": clip, "end_gain": end,
                "h1_balanced": balanced, "h1_steered": (plus + minus) / 2, "delay": delay,
                "transfer": transfer_bins(ac["frequency"], h, PULSE_SAMPLES, PULSE_DT),
                "rout": float(rows(log, "summer_rout", 1)[0, 0])}

    def tap_rows(self, op):
        """h1 rows from the summer bench's own tap deck, so that the model and
        the summer bench read one definition of balanced and steered h1."""
        body = (f".param in_cm={op['ctle_cm']:.5f} full={SUMMER_STEER:g}\n"
                + (ROOT / "benches" / "dfe" / "summer_h1.cir").read_text())
        text = spice.compose(body, self.corner, [], title="summer h1",
                             header_text=self.header, cells=self.cells)
        spice.run(text, self.folder / "summer_h1", "h1")
        return taps.tap_rows((self.folder / "summer_h1" / "h1.log").read_text(errors="replace"))

    # Clock pins ---------------------------------------------------------------
    def clock_pins(self, op):
        first = CLOCK_FIRST_RISE + (PINS_EDGE_NO - 1) * CYCLE
        word = [f"c{w}{i} {w}{i} 0 {{1f*cscale}}" for w in ("data", "edge", "err") for i in range(8)]
        word += ["cclk_word clk_word 0 {1f*cscale}", "cclk_logic clk_logic 0 {1f*cscale}", wires(("clk_logic",))]
        fields = self.clock_fields()
        fields.update({"RELEASE": seconds(5e-12), "RELEASE_END": seconds(15e-12),
                       "EDGE_NO": PINS_EDGE_NO, "WORD_LOADS": "\n".join(word),
                       "SLICER_INPUTS": "\n".join([input_pair("s0", op["summer_cm"], SLICER_INPUT, R_SUMMER_OUT),
                                                   wires(("s0p", "s0n"), dfe=True)]),
                       "SLICER_OUTPUTS": slicer_outputs(("s",), ("s",)),
                       "WINDOW_P_FROM": seconds(first - 5e-12),
                       "WINDOW_P_TO": seconds(first + bench.EDGE + 40e-12),
                       "WINDOW_N_FROM": seconds(first + CYCLE / 2 - 5e-12),
                       "WINDOW_N_TO": seconds(first + CYCLE / 2 + bench.EDGE + 40e-12),
                       "STOP": seconds(first + CYCLE / 2 + bench.EDGE + 60e-12)})
        _, _, fig = self.run("clock_pins", "clock_pins", fields)
        pins = {}
        for key in ("c_clkd", "c_clkdb", "c_clkx", "c_clkxb", "c_slicer"):
            if key not in fig or not 0 < fig[key] < 50e-15:
                raise CharacteriseError(f"clock pin {key} not measured")
            pins[key] = fig[key]
        return pins

    # Clock path ---------------------------------------------------------------
    def slicer_inputs(self, op, edge=False):
        text = [input_pair("s0", op["summer_cm"], SLICER_INPUT, R_SUMMER_OUT),
                input_pair("s1", op["summer_cm"], -SLICER_INPUT, R_SUMMER_OUT),
                wires(("s0p", "s0n", "s1p", "s1n"), dfe=True)]
        if edge:
            text += [input_pair("c2", op["ctle_cm"], SLICER_INPUT, R_CTLE_OUT), wires(("c2p", "c2n"))]
        return "\n".join(text)

    def sweep(self, op, pins):
        codes, launches = sweep_plan()
        stop = launches[-1] + SWEEP_TAIL * CYCLE
        loads = []
        for line, clock, count in (("0", "ckp", SWEEP_SLICERS), ("1", "ckn", SWEEP_SLICERS)):
            names = [f"d{line}", f"e{line}"][:count]
            loads += [f"x{n} s{line}p s{line}n {clock} f{n}p f{n}n q{n} q{n}b 0 0 0 0 0 0 0 0 vdd 0 strongarm"
                      for n in names]
            loads.append(slicer_outputs(names, (f"d{line}",)))
            loads += [f"cpin{line}{k} {clock} 0 {farads(pins['c_slicer'])}" for k in range(2 - count)]
        fields = {"CLOCKS": bench.quadrature_clocks(self.vdd, CLOCK_FIRST_RISE),
                  "CODE": bench.launched_code("c", codes, launches, self.vdd, skew=0.0),
                  "SLICER_INPUTS": self.slicer_inputs(op) if SWEEP_SLICERS else "",
                  "LOADS": "\n".join(loads),
                  "C_CLKD": farads(pins["c_clkd"]), "C_CLKDB": farads(pins["c_clkdb"]),
                  "STOP": seconds(stop), "MAX_STEP": SWEEP_MAX_STEP}
        where, _, _ = self.run("sweep", "sweep", fields, self.lane)
        w = spice.read_raw(where / "sweep.raw")
        out = {}
        for line, key in (("even", "v(ckp)"), ("odd", "v(ckn)")):
            crossings = measure.crossings(w["time"], w[key], self.vdd / 2)
            out[line], out[f"{line}_holds"] = code_table(code_edges(crossings, codes, launches), codes)
            out[f"{line}_before"] = float(last_before(crossings, launches[SWEEP_SETTLE + 1])[0])
        return out

    def paths(self, op, pins):
        """Both clock paths at code 0 with the lane's loads, up to the sweep's
        first step. Returns the data lines' last edges before it and the
        edge-minus-data offsets."""
        codes, launches = sweep_plan()
        when = launches[SWEEP_SETTLE + 1]
        stop = when + CYCLE / 4
        fields = {"CLOCKS": bench.quadrature_clocks(self.vdd, CLOCK_FIRST_RISE),
                  "CODE": bench.static_code("c", codes[0], 7, self.vdd),
                  "SLICER_INPUTS": self.slicer_inputs(op, edge=True),
                  "SLICER_OUTPUTS": slicer_outputs(("d0", "e0", "d1", "e1", "x0", "x1"), ("d0", "d1")),
                  "C_CLKD": farads(pins["c_clkd"]), "C_CLKDB": farads(pins["c_clkdb"]),
                  "C_CLKX": farads(pins["c_clkx"]), "C_CLKXB": farads(pins["c_clkxb"]),
                  "STOP": seconds(stop)}
        where, _, _ = self.run("paths", "paths", fields, self.lane)
        w = spice.read_raw(where / "paths.raw")
        edges = {key: measure.crossings(w["time"], w[f"v({key})"], self.vdd / 2)
                 for key in ("ckdp", "ckdn", "ckxp", "ckxn")}
        return {"even": float(last_before(edges["ckdp"], when)[0]),
                "odd": float(last_before(edges["ckdn"], when)[0]),
                "path_even": path_offset(edges["ckdp"], edges["ckxp"], when),
                "path_odd": path_offset(edges["ckdn"], edges["ckxn"], when)}

    # Slicer -------------------------------------------------------------------
    def aperture(self, op, pins, edge):
        pin = CLOCK_FIRST_RISE + bench.EDGE / 2 + (APERTURE_EDGE_NO - 1) * CYCLE + BUFFER_DELAY
        if edge:
            driver = "\n".join([
                f"vcm cm 0 {op['ctle_cm']:.6f}",
                "edp dps cm vs 0 0.5", "edn dns cm vs 0 -0.5",
                f"rdp dps inp {R_CTLE_OUT}", f"rdn dns inn {R_CTLE_OUT}",
                "* stage 2 also drives both summers and the odd edge slicer",
                "vtap tz 0 0",
                "xsum0 inp inn tz tz o0p o0n 0 0 0 0 0 0 vdd 0 dfe_summer",
                "xsum1 inp inn tz tz o1p o1n 0 0 0 0 0 0 vdd 0 dfe_summer",
                wires(("inp", "inn")), wires(("o0p", "o0n", "o1p", "o1n"), dfe=True)])
            companion = "\n".join([
                "cdum ckp 0 {cslicer_clk*cscale}",
                "xx1 inp inn 0 fxp fxn qx qxb 0 0 0 0 0 0 0 0 vdd 0 strongarm",
                slicer_outputs(("x",), ())])
            swing, cp, cn = APERTURE_SWING_CTLE, pins["c_clkx"], pins["c_clkxb"]
        else:
            driver = "\n".join([
                f"vcm cm 0 {op['ctle_cm']:.6f}",
                "edp dps cm vs 0 0.5", "edn dns cm vs 0 -0.5",
                f"rdp dps ip {R_CTLE_OUT}", f"rdn dns in {R_CTLE_OUT}",
                "vtap tz 0 0",
                "xsum ip in tz tz inp inn 0 0 0 0 0 0 vdd 0 dfe_summer",
                wires(("ip", "in")), wires(("inp", "inn"), dfe=True)])
            companion = "\n".join([
                "xe inp inn ckp fep fen qe qeb 0 0 0 0 0 0 0 0 vdd 0 strongarm",
                slicer_outputs(("e",), ())])
            swing, cp, cn = APERTURE_SWING_SUMMER, pins["c_clkd"], pins["c_clkdb"]
        fields = self.clock_fields()
        fields.update({"C_LINE_N": "{2*cslicer_clk*cscale}", "C_CLKD": farads(cp), "C_CLKDB": farads(cn),
                       "SWING": f"{swing:g}", "DRIVER": driver, "COMPANION": companion,
                       "DUT_OUTPUTS": slicer_outputs(("d",), () if edge else ("d",)),
                       "LOW": seconds(pin - APERTURE_SPAN), "HIGH_T": seconds(pin + APERTURE_SPAN),
                       "STEPS": APERTURE_TRIES, "EDGE_NO": APERTURE_EDGE_NO,
                       "READ_AFTER": seconds(APERTURE_READ), "STOP": seconds(pin + APERTURE_READ + 40e-12)})
        name = "aperture_edge" if edge else "aperture_data"
        _, log, _ = self.run("aperture", name, fields, self.lane)
        return aperture(rows(log, "aperture_try", 4))

    def ladder(self, common, name):
        fields = {"VCM": f"{common:.6f}", "R_SOURCE": R_SUMMER_OUT if name == "data" else R_CTLE_OUT}
        where, _, _ = self.run("trim_ladder", f"trim_ladder_{name}", fields)
        w = spice.read_raw(where / "ladder.raw")
        return ladder(w["v(code)"], w["v(xdut.an)"] - w["v(xdut.ap)"])

    def buffer_fields(self, pins, edge=False):
        """Clock buffer of a slicer under test with its lane loads. Every
        slicer line carries two clock pins (two slicers, or a slicer and the
        edge line's dummy)."""
        fields = self.clock_fields()
        cp, cn = ("c_clkx", "c_clkxb") if edge else ("c_clkd", "c_clkdb")
        fields.update({"C_LINE_N": "{2*cslicer_clk*cscale}", "C_CLKD": farads(pins[cp]),
                       "C_CLKDB": farads(pins[cn])})
        return fields

    def trim(self, op, pins, name, resistance=None, options=""):
        """Ladder voltages and thresholds of a data or an edge slicer.

        Each slicer is clocked by a clock buffer loaded as in the lane and
        sits behind its driver's output resistance: a data slicer behind the
        summer's, measured, with its error slicer beside it, an edge slicer
        behind the CTLE stage's load, with the lane's dummy on its clock. A
        code whose bracket missed is run again with a wide bracket. options,
        where given, are deck lines put ahead of the threshold decks.
        """
        common = op["summer_cm"] if name == "data" else op["ctle_cm"]
        volts = self.ladder(common, name)
        if name == "data":
            r = f"{resistance:.5g}"
            companion = "\n".join([
                "xe inp inn clk fep fen qe qeb 0 0 0 0 0 0 0 0 vdd 0 strongarm",
                slicer_outputs(("e",), ()),
                ".nodeset v(fep)=0 v(fen)={vdd}"])
        else:
            # The odd edge slicer on the other phase is left out. It moves the
            # table by 0.6 % at large codes and not at all near zero, and it
            # nearly doubles the run.
            r, companion = R_CTLE_OUT, "cdum clk 0 {cslicer_clk*cscale}"
        fields = self.buffer_fields(pins, edge=name == "edge")
        driver = "\n".join([f"rdp dps inp {r}", f"rdn dns inn {r}", wires(("inp", "inn"), dfe=name == "data")])
        fields.update({"VCM": f"{common:.6f}", "DRIVER": driver, "COMPANION": companion,
                       "DUT_OUTPUTS": slicer_outputs(("d",), ("d",) if name == "data" else ()),
                       "STEPS": TRIM_TRIES, "EDGE_NO": TRIM_EDGE_NO,
                       "BELOW": f"{TRIM_BELOW:g}", "ABOVE": f"{TRIM_ABOVE:g}",
                       "FLOOR": f"{TRIM_FLOOR:g}",
                       "READ_AFTER": seconds(TRIM_READ),
                       "STOP": seconds(CLOCK_FIRST_RISE + bench.EDGE / 2 + (TRIM_EDGE_NO - 1) * CYCLE
                                       + BUFFER_DELAY + TRIM_READ + 5e-12)})

        plan = trim_plan(volts)
        _, log, _ = self.run("trim_threshold", f"trim_threshold_{name}", dict(fields, **plan),
                             self.lane + options)
        measured, missed = thresholds(rows(log, "threshold_row", 6))
        if missed:
            plan = trim_plan(volts, missed)
            _, log, _ = self.run("trim_threshold", f"trim_threshold_{name}_wide", dict(fields, **plan),
                                 self.lane + options)
            again, still = thresholds(rows(log, "threshold_row", 6))
            if still:
                raise CharacteriseError(f"{name} trim codes {still} lie outside +-{TRIM_WIDE} V")
            measured.update(again)
        return volts, measured

    # Kickback -----------------------------------------------------------------
    def kick_fields(self, op, pins, ramp, state, analysis):
        fields = self.clock_fields()
        fields.update({"C_CLKD": farads(pins["c_clkd"]), "C_CLKDB": farads(pins["c_clkdb"]),
                       "VCM": f"{op['ctle_cm']:.6f}", "RAMP": bench.pwl_text(ramp),
                       "STATE": bench.pwl_text(state), "TAP": nodes(KICK_TAP, 5),
                       "TRIM": nodes(KICK_ERROR_CODE, 8), "FB0P": f"{self.vdd:g}", "FB0N": "0",
                       "ANALYSIS": analysis})
        return fields

    def kick_cycles(self, op, pins, aperture, centres, half, cycles, name="kick"):
        """Levels, instants and decisions of the odd data slicer's cycles in
        each state of the previous bit."""
        ramp, state, windows, stop = kickback.plan(centres, half, cycles, KICK_HOLD)
        analysis = "\n".join([
            ".control", f"tran 0.25p {seconds(stop)} 0 {KICK_MAX_STEP}",
            "write kick.raw v(s1p) v(s1n) v(ckdn) v(fb1p) v(fb1n) v(fb0p) v(fb0n)",
            "rusage time", ".endc"])
        where, _, _ = self.run("kick", name, self.kick_fields(op, pins, ramp, state, analysis))
        w = spice.read_raw(where / "kick.raw")
        return kickback.read(w["time"], w["v(s1p)"] - w["v(s1n)"], w["v(ckdn)"], w["v(fb1p)"] - w["v(fb1n)"],
                             w["v(fb0p)"] - w["v(fb0n)"], self.vdd, windows, aperture, KICK_READ)

    def kick(self, op, pins, aperture):
        """The slicers' kick as a gain at the data slicers' instant, and the
        fit's rms residual."""
        cycles = self.kick_cycles(op, pins, aperture, (0.0, 0.0), KICK_HALF, KICK_CYCLES)
        return kickback.gain(cycles)

    def trim_settle(self, common):
        fields = {"VCM": f"{common:.6f}", "R_SOURCE": R_SUMMER_OUT, "T_STEP": seconds(TRIM_STEP_AT),
                  "T_STEP_END": seconds(TRIM_STEP_AT + bench.EDGE),
                  "STOP": seconds(TRIM_STEP_AT + TRIM_SETTLE), "MAX_STEP": TRIM_SETTLE_STEP}
        where, _, _ = self.run("trim_settle", "trim_settle", fields)
        w = spice.read_raw(where / "settle.raw")
        return first_order_tau(w["time"], w["v(xdut.an)"] - w["v(xdut.ap)"], TRIM_STEP_AT + bench.EDGE / 2)


def trim_plan(volts, wide=None):
    """Codes, ladder voltages and brackets of a threshold run.

    Without wide, the knots come first in rising order and then the checks;
    the first knot and its mirror take a bracket from TRIM_RATIO, every
    other code a bracket about the threshold that the ratio of the knot
    nearest below it predicts. With wide, only those codes run, each over
    the whole range of its sign.
    """
    knots = sorted(TRIM_KNOTS)
    codes = list(wide) if wide else knots + list(TRIM_CHECKS)
    refs, lows, highs = [], [], []
    for c in codes:
        v = volts[c]
        below = [k for k in knots if k < abs(c)]
        if wide or not below:
            refs.append(-1)
            if wide:
                lo, hi = (-TRIM_FLOOR, TRIM_WIDE) if c > 0 else (-TRIM_WIDE, TRIM_FLOOR)
            else:
                ends = sorted(r * v for r in TRIM_RATIO)
                lo, hi = ends[0] - 2 * TRIM_FLOOR, ends[1] + 2 * TRIM_FLOOR
        else:
            refs.append(codes.index(below[-1]))
            lo, hi = 0.0, 0.0
        lows.append(lo)
        highs.append(hi)
    return {"CODES": vector_text(codes), "VOLTS": vector_text([volts[c] for c in codes]),
            "REFS": vector_text(refs), "LOWS": vector_text(lows), "HIGHS": vector_text(highs)}


def vector_text(values):
    return " ".join(f"({v:.6g})" if v < 0 else f"{v:.6g}" for v in values)



# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
def clock_tables(sweep, paths, apertures):
    """Sampling instants of every code, modulo 2 UI from the first rise of ci.

    Both the sweep and the paths run start from the same operating point and
    clocks, so their last edges before the sweep's first step belong to the
    same cycle at code 0. The difference refers the sweep's crossings to the
    lane's loads at a 1 ps step; the edge lines add the paths run's
    edge-minus-data offset, and each line its slicer's aperture.
    """
    offsets = {}
    tables = {}
    for line in ("even", "odd"):
        crossings = np.asarray(sweep[line], dtype=float)
        drift = (paths[line] - sweep[f"{line}_before"] + CYCLE / 2) % CYCLE - CYCLE / 2
        path = paths[f"path_{line}"]
        offsets[f"sweep_{line}"], offsets[f"path_{line}"] = drift, path
        tables[f"inst_data_{line}"] = wrap(crossings + drift + apertures["data"] - CLOCK_FIRST_RISE)
        tables[f"inst_edge_{line}"] = wrap(crossings + drift + path + apertures["edge"] - CLOCK_FIRST_RISE)
    return tables, offsets


def trim_records(data, edge):
    """Trim tables of the data and edge slicers from their ladders and
    thresholds; fails where a table falls with the code or misses a check
    code by more than half its local step."""
    out, worst = {}, 0.0
    for name, (volts, measured) in (("data", data), ("edge", edge)):
        codes, table, errors = trim_table(volts, measured)
        if np.any(np.diff(table) <= 0):
            raise CharacteriseError(f"{name} trim table does not rise with the code")
        for code, error in errors.items():
            i = code + 127
            local = min(abs(table[j] - table[i]) for j in (i - 1, i + 1) if 0 <= j < table.size)
            if abs(error) > local / 2:
                raise CharacteriseError(f"{name} trim table misses code {code} by {error * 1e3:.2f} mV, "
                                        f"more than half its step of {local * 1e3:.2f} mV")
            worst = max(worst, abs(error))
        out["trim_code"], out[f"trim_{name}_v"] = codes, table
    return out, worst


def assemble(vdd, boosts, pulse, summer, sweep, paths, apertures, trims, tau, kick):
    """Records of the parameter file and the figures of a characterisation."""
    records = {
        "corner_vdd": [vdd], "ui": [UI], "tx_start": [TX_START],
        "clock_first_rise": [CLOCK_FIRST_RISE], "boost": list(boosts),
        "pulse_dt": [PULSE_DT], "pulse_t0": [pulse["t0"]], "pulse_in": pulse["in"],
        "pulse_out": linear_response(pulse["in"], PULSE_DT, summer["transfer"]),
        "pulse_pad": pulse["pad"], "summer_dc_in": summer["in"], "summer_dc_out": summer["out"],
        "summer_delay": [summer["delay"]], "h1_balanced": summer["h1_balanced"],
        "h1_steered": summer["h1_steered"], "trim_tau": [tau], "slicer_noise": [SLICER_NOISE],
        "slicer_kick_gain": [kick],
        "deser_latency_words": [DESER_LATENCY], "code_latency_words": [CODE_LATENCY],
    }
    tables, offsets = clock_tables(sweep, paths, apertures)
    records.update(tables)
    trim, trim_worst = trim_records(*trims)
    records.update(trim)
    check_records(records)

    out = np.asarray(records["pulse_out"])
    peak = int(np.argmax(out))
    h1_index = peak + int(round(UI / PULSE_DT))
    data_v = np.asarray(records["trim_data_v"])
    fig = {
        "char_h0_mv": 1e3 * out[peak],
        "char_h1_mv": 1e3 * out[h1_index],
        "char_h0_in_mv": 1e3 * float(np.max(pulse["in"])),
        "char_pulse_full_swing_mv": 1e3 * float(np.max(pulse["out_full"])),
        "char_summer_gain": summer["gain"],
        "char_clip_mv": 1e3 * summer["clip"],
        "char_summer_end_gain": summer["end_gain"],
        "char_summer_delay_ps": 1e12 * summer["delay"],
        "char_tap_lsb_mv": 1e3 * summer["h1_balanced"][1],
        "char_tap_full_mv": 1e3 * summer["h1_balanced"][31],
        "char_tap_steered_ratio": summer["h1_steered"][31] / summer["h1_balanced"][31],
        "char_trim_lsb_mv": 1e3 * (data_v[128] - data_v[127]),
        "char_trim_max_step_mv": 1e3 * float(np.max(np.diff(data_v))),
        "char_trim_range_pos_mv": 1e3 * data_v[-1],
        "char_trim_range_neg_mv": 1e3 * data_v[0],
        "char_trim_check_mv": 1e3 * trim_worst,
        "char_trim_tau_ns": 1e9 * tau,
        "char_aperture_data_ps": 1e12 * apertures["data"],
        "char_aperture_edge_ps": 1e12 * apertures["edge"],
        "char_kick_gain": kick,
        "char_sweep_offset_even_ps": 1e12 * offsets["sweep_even"],
        "char_sweep_offset_odd_ps": 1e12 * offsets["sweep_odd"],
        "char_path_offset_even_ps": 1e12 * offsets["path_even"],
        "char_path_offset_odd_ps": 1e12 * offsets["path_odd"],
    }
    # held fine codes bound the first-cycle error of the table; the carries
    # and quadrant steps take their second cycle
    for line in ("even", "odd"):
        holds = sweep[f"{line}_holds"]
        fine = [abs(d) for c, d in holds.items() if c % SWEEP_CARRY]
        carries = [abs(d) for c, d in holds.items() if c % SWEEP_CARRY == 0]
        fig[f"char_settle_{line}_ps"] = 1e12 * max(fine, default=0.0)
        fig[f"char_settle_carry_{line}_ps"] = 1e12 * max(carries, default=0.0)
    low, high = [], []
    for name in ("data", "edge"):
        for line in ("even", "odd"):
            a, b = step_range(records[f"inst_{name}_{line}"])
            low.append(a)
            high.append(b)
    fig["char_inst_step_min_ps"] = 1e12 * min(low)
    fig["char_inst_step_max_ps"] = 1e12 * max(high)
    worst = None
    for name in ("data", "edge"):
        value, smallest, largest = spacing_worst(records[f"inst_{name}_even"], records[f"inst_{name}_odd"])
        fig[f"char_spacing_{name}_min_ps"] = 1e12 * smallest
        fig[f"char_spacing_{name}_max_ps"] = 1e12 * largest
        if worst is None or abs(value - UI) > abs(worst - UI):
            worst = value
    fig["char_spacing_ps"] = 1e12 * worst
    return records, fig


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
PARAMS = "params.txt"


def gather(pool, jobs):
    """Results of the submitted jobs; the first failure cancels the rest."""
    out = {}
    try:
        for key, job in jobs.items():
            out[key] = job.result()
    except BaseException:
        for job in jobs.values():
            job.cancel()
        raise
    return out


def characterise(header, cells, corner, folder, vdd, boost1, boost2, workers=WORKERS, keep=None):
    """Characterise every block at the corner, write folder/params.txt and
    return the figures. keep, where given, takes the operating point, the
    clock pins and every run's result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = os.times()
    runner = Runner(header, cells, corner, folder, vdd)

    op = runner.operating_point(boost1, boost2)
    pins = runner.clock_pins(op)

    # The sweep is the longest run, so it goes first. The data thresholds
    # wait for the summer's gain; it is submitted ahead of them, so a worker
    # never waits on a job that has not started.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {"sweep": pool.submit(runner.sweep, op, pins),
                "summer": pool.submit(runner.summer, op)}
        jobs.update({
            "pulse": pool.submit(runner.pulse, boost1, boost2),
            "trim_data": pool.submit(lambda: runner.trim(op, pins, "data", jobs["summer"].result()["rout"])),
            "trim_edge": pool.submit(runner.trim, op, pins, "edge"),
            "paths": pool.submit(runner.paths, op, pins),
            "aperture_data": pool.submit(runner.aperture, op, pins, False),
            "aperture_edge": pool.submit(runner.aperture, op, pins, True),
            "tau": pool.submit(runner.trim_settle, op["summer_cm"]),
        })
        jobs["kick"] = pool.submit(lambda: runner.kick(op, pins, jobs["aperture_data"].result()[0]))
        done = gather(pool, jobs)

    if keep is not None:
        keep.update(done, op=op, pins=pins)
    apertures = {"data": done["aperture_data"][0], "edge": done["aperture_edge"][0]}
    trims = (done["trim_data"], done["trim_edge"])
    records, fig = assemble(vdd, (boost1, boost2), done["pulse"], done["summer"], done["sweep"],
                            done["paths"], apertures, trims, done["tau"], done["kick"][0])
    fig["char_kick_fit_mv"] = 1e3 * done["kick"][1]
    fig["char_ctle_cm_mv"] = 1e3 * op["ctle_cm"]
    fig["char_summer_cm_mv"] = 1e3 * op["summer_cm"]
    for key, value in pins.items():
        fig[f"char_pin_{key[2:]}_ff"] = 1e15 * value
    end = os.times()
    fig["char_cpu_s"] = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    comments = [
        "Model parameters characterised from the schematic by rajolo/characterise.py.",
        f"Corner {corner}, vdd {vdd} V, boost {boost1}/{boost2}, {fig['char_cpu_s']:.0f} CPU s.",
        "slicer_noise, deser_latency_words and code_latency_words are stated, not simulated.",
    ]
    write_params(folder / PARAMS, records, comments)
    return fig


# ------------------------------------------------------------------------------
# Wake trajectory
# ------------------------------------------------------------------------------
# Supply and temperature at the two ends of the idle's trajectory. Each
# corner keeps its own process models and R and C scales.
TRAJECTORY = {
    "tt": ((0.700, 25.0), (0.665, 65.0)),
    "ss": ((0.700, 60.0), (0.665, 100.0)),
    "ff": ((0.700, 0.0), (0.665, 40.0)),
}
ENDS = ("start", "end")
WAKE = "wake.txt"
TEMP_LINE = re.compile(r"^[ \t]*\.temp[ \t]+([-+0-9.eE]+)[ \t]*$", re.M)
VDD_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$", re.M)


def header_point(header):
    """Supply and temperature of a corner header."""
    temps, vdds = TEMP_LINE.findall(header), VDD_LINE.findall(header)
    if len(temps) != 1 or len(vdds) != 1:
        raise CharacteriseError("the corner header gives no single .temp and .param vdd line")
    return float(vdds[0]), float(temps[0])


def point_header(header, vdd, temp):
    """The corner header at another supply and temperature."""
    header_point(header)
    text = TEMP_LINE.sub(f".temp {temp:g}", header)
    return VDD_LINE.sub(f".param vdd={vdd:g}", text)


def same_point(a, b):
    return abs(a[0] - b[0]) < 1e-9 and abs(a[1] - b[1]) < 1e-9


def moving(runner, boosts, pins, start, rout, workers=WORKERS):
    """What moves along the trajectory, at one point: the front end's pulse
    on the corner's grid, both clock paths at code 0, the apertures and
    both trim tables. The clock pins and the summer's output resistance are
    the corner's."""
    op = runner.operating_point(*boosts)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {"trim_data": pool.submit(runner.trim, op, pins, "data", rout),
                "trim_edge": pool.submit(runner.trim, op, pins, "edge"),
                "paths": pool.submit(runner.paths, op, pins),
                "pulse": pool.submit(runner.pulse, *boosts, start),
                "aperture_data": pool.submit(runner.aperture, op, pins, False),
                "aperture_edge": pool.submit(runner.aperture, op, pins, True)}
        done = gather(pool, jobs)
    done["op"] = op
    return done


def centred(x, period=CYCLE):
    return (x + period / 2) % period - period / 2


def clock_shift(point, corner):
    """Shift of the sampling instants at code 0 from the corner to a point:
    data even, data odd, edge even, edge odd."""
    shifts = []
    for kind in ("data", "edge"):
        for line in ("even", "odd"):
            at = {}
            for name, done in (("point", point), ("corner", corner)):
                t = done["paths"][line] + done[f"aperture_{kind}"][0]
                if kind == "edge":
                    t += done["paths"][f"path_{line}"]
                at[name] = t
            shifts.append(centred(at["point"] - at["corner"]))
    return shifts


def wake_records(corner, points, transfer):
    """Records of the wake file from the corner's runs and those of both
    ends, with its figures."""
    records, fig = {}, {}
    for end in ENDS:
        done = points[end]
        pulse_in = np.asarray(done["pulse"]["in"])
        tables, worst = trim_records(done["trim_data"], done["trim_edge"])
        records[f"{end}_clock_shift"] = clock_shift(done, corner)
        records[f"{end}_pulse_in"] = pulse_in
        records[f"{end}_pulse_out"] = linear_response(pulse_in, PULSE_DT, transfer)
        records[f"{end}_trim_data_v"] = tables["trim_data_v"]
        records[f"{end}_trim_edge_v"] = tables["trim_edge_v"]
        fig[f"char_wake_{end}_h0_in_mv"] = 1e3 * float(np.max(pulse_in))
        fig[f"char_wake_{end}_trim_check_mv"] = 1e3 * worst
        fig[f"char_wake_{end}_aperture_data_ps"] = 1e12 * done["aperture_data"][0]
        fig[f"char_wake_{end}_aperture_edge_ps"] = 1e12 * done["aperture_edge"][0]
        for name, value in zip(("data_even", "data_odd", "edge_even", "edge_odd"), records[f"{end}_clock_shift"]):
            fig[f"char_wake_{end}_shift_{name}_ps"] = 1e12 * value
    return records, fig


def wake_layout(params):
    """Name and length of every wake record, from the corner's records."""
    samples = np.asarray(params["pulse_in"]).size
    codes = np.asarray(params["trim_code"]).size
    layout = [("wake_vdd", 2), ("wake_temp", 2)]
    for end in ENDS:
        layout += [(f"{end}_clock_shift", 4), (f"{end}_pulse_in", samples), (f"{end}_pulse_out", samples),
                   (f"{end}_trim_data_v", codes), (f"{end}_trim_edge_v", codes)]
    return layout


def check_wake(records, params):
    """Every wake record present, of the corner's lengths, finite, with
    rising trim tables."""
    layout = wake_layout(params)
    for name, want in layout:
        if name not in records:
            raise CharacteriseError(f"no wake record {name}")
        values = np.asarray(records[name], dtype=float).reshape(-1)
        if values.size != want or not np.all(np.isfinite(values)):
            raise CharacteriseError(f"wake record {name} holds {values.size} values, {want} finite wanted")
        if "trim" in name and np.any(np.diff(values) <= 0):
            raise CharacteriseError(f"wake record {name} does not rise with the code")
    extra = sorted(set(records) - {name for name, _ in layout})
    if extra:
        raise CharacteriseError(f"unknown wake records: {', '.join(extra)}")


def write_wake(path, records, params, comments=()):
    check_wake(records, params)
    lines = [f"# {c}" for c in comments]
    for name, _ in wake_layout(params):
        values = np.asarray(records[name], dtype=float).reshape(-1)
        lines.append(f"{name} {values.size} " + " ".join(f"{v:.9g}" for v in values))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def unmoved_wake(params, shift=0.0):
    """Wake records whose two ends are the corner itself, the end's clock
    instants moved by shift (s)."""
    records = {"wake_vdd": [params["corner_vdd"][0]] * 2, "wake_temp": [0.0, 0.0]}
    for end in ENDS:
        records[f"{end}_clock_shift"] = [0.0] * 4 if end == "start" else [shift] * 4
        records[f"{end}_pulse_in"] = params["pulse_in"]
        records[f"{end}_pulse_out"] = params["pulse_out"]
        records[f"{end}_trim_data_v"] = params["trim_data_v"]
        records[f"{end}_trim_edge_v"] = params["trim_edge_v"]
    return records


def characterise_wake(header, cells, corner, folder, boosts, keep, workers=WORKERS):
    """Characterise what moves at both ends of the corner's trajectory and
    write folder/wake.txt. keep is the corner's characterisation; an end at
    the corner's own supply and temperature takes its runs from there."""
    if corner not in TRAJECTORY:
        raise CharacteriseError(f"no wake trajectory for corner {corner}")
    folder = Path(folder)
    start_time = os.times()
    here = header_point(header)
    points, fig = {}, {}
    for end, (vdd, temp) in zip(ENDS, TRAJECTORY[corner]):
        fig[f"char_wake_{end}_vdd"] = vdd
        fig[f"char_wake_{end}_temp"] = temp
        if same_point(here, (vdd, temp)):
            points[end] = keep
            fig[f"char_wake_{end}_is_corner"] = 1
            continue
        runner = Runner(point_header(header, vdd, temp), cells, corner, folder / end, vdd)
        points[end] = moving(runner, boosts, keep["pins"], keep["pulse"]["t0"], keep["summer"]["rout"], workers)
        fig[f"char_wake_{end}_is_corner"] = 0
    records, found = wake_records(keep, points, keep["summer"]["transfer"])
    fig.update(found)
    records["wake_vdd"] = [vdd for vdd, _ in TRAJECTORY[corner]]
    records["wake_temp"] = [temp for _, temp in TRAJECTORY[corner]]
    fig["char_wake_front_gain_ratio"] = fig["char_wake_end_h0_in_mv"] / fig["char_wake_start_h0_in_mv"]
    end_time = os.times()
    fig["char_wake_cpu_s"] = (end_time.children_user + end_time.children_system) \
        - (start_time.children_user + start_time.children_system)
    params = read_params(folder / PARAMS)
    comments = [
        "Moving parameters at both ends of the wake trajectory, characterised from the schematic",
        f"by rajolo/characterise.py. Corner {corner}: "
        + ", then ".join(f"{v:.3f} V and {t:g} C" for v, t in TRAJECTORY[corner]) + ".",
    ]
    write_wake(folder / WAKE, records, params, comments)
    return fig


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def setting(args):
    """Corner, header, blocks, run folder and vdd, from signoff or arguments."""
    if os.environ.get("SIGNOFF_HEADER"):
        corner, header = spice.corner_from_env()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
        return corner, header, spice.cells_text(), folder, vdd
    corner = args.corner
    header = spice.header(corner)
    cells = Path(args.cells).read_text() if args.cells else spice.cells_text()
    folder = Path(args.folder or ROOT / "build" / "work" / "char" / corner)
    return corner, header, cells, folder, spice.corners()[corner]["vdd"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks for the model at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--cells", default=None, help="netlist to take the blocks from instead of spice/")
    parser.add_argument("--boost1", type=int, default=None)
    parser.add_argument("--boost2", type=int, default=None)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if (args.boost1 is None) != (args.boost2 is None):
        parser.error("give both boost codes or neither")
    boosts = (args.boost1, args.boost2) if args.boost1 is not None else boost_resets()
    corner, header, cells, folder, vdd = setting(args)
    fig = characterise(header, cells, corner, folder, vdd, *boosts, workers=args.workers)
    for name in sorted(fig):
        print(f"{name} = {fig[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SpiceError, measure.MeasureError, OSError, KeyError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        sys.exit(1)
