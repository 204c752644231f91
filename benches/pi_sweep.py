#!/usr/bin/env python3
# ==============================================================================
# pi_sweep.py -- interpolator sweep with the logic's code launch
# ==============================================================================
"""Interpolator sweep of R4, codes launched as the logic launches them.

Usage: pi_sweep.py [--short] CORNER [FOLDER]
"""

import argparse
import hashlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, clocks, spice  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".cir")

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
CLOCK_FIRST_RISE = 20e-12
WORD = bench.WORD                  # ld = clk_logic, 750 MHz
LD_EDGE = 15e-12
LAUNCH = 40e-12                    # code launch after ld rises, before the bus skew
SETTLE_WORDS = 2
PARTS = 2                          # decks side by side, each from its own settling words
FIRST_FALL = 1.0e-9
SOURCE_OHMS = 50.0

# A part that stops on 'timestep too small' is run again at the next step.
# The R4 figures at 2 ps lie within 0.04 ps of those at 1.75 ps.
MAX_STEPS = (2.0e-12, 1.75e-12)

# Each code change is taken when ld falls, at a phase counted from the rising
# source edge that opens the quiet window of the quadrant in force. The sweep
# cycles through phases spread over the whole cycle; at each quadrant boundary
# the code crosses up and down once for every offset, which covers the retime
# pulse at every corner.
SWEEP_PHASES = 16
BOUNDARIES = (32, 64, 96, 0)
BOUNDARY_OFFSETS = tuple(1e-12 * x for x in range(20, 61, 5))


def quadrant(code):
    return (code % bench.STEPS) // 32


def fold(code):
    """Zig-zag fold of phase_interp: the low five bits, each inverted when
    bit 5 is set."""
    code %= bench.STEPS
    return (code & 31) ^ (31 if code & 32 else 0)


def coarse(code):
    return fold(code) >> 3


def crossing(low, high, offsets=BOUNDARY_OFFSETS):
    """Words that cross from low to high and back once for every offset."""
    words = []
    for offset in offsets:
        words += [(high, offset), (low, offset)]
    return words


def plan():
    """(code, ld offset) for every word, settling words first."""
    phases = [k * bench.CYCLE / SWEEP_PHASES for k in range(SWEEP_PHASES)]
    words = [(0, 0.0)] * SETTLE_WORDS
    path = []
    for code in range(1, 128):
        if code in BOUNDARIES:
            path.append(crossing(code - 1, code))
        path.append([(code, None)])
    path.append(crossing(127, 0))
    path.append([(0, None), (1, None), (0, None)])
    path.append([(code, None) for code in range(127, -1, -1)])
    count = 0
    for part in path:
        for code, offset in part:
            if offset is None:
                offset = phases[count % SWEEP_PHASES]
                count += 1
            words.append((code, offset))
    return words


# ------------------------------------------------------------------------------
# Short plan
# ------------------------------------------------------------------------------
# A quadrant boundary alone changes no thermometer bit (the fold maps 31 and
# 32 to 31, 63 and 64 to 0), so the short plan crosses the coarse carries too.
# Each crossing takes the next of the boundary offsets in turn, because the
# bits of a carry meet the retime pulse as the quadrant bits do.
SITES = tuple(c for c in range(bench.STEPS)
              if quadrant(c) != quadrant(c - 1) or coarse(c) != coarse(c - 1))
FIRST_SITE = 8                     # carry of the recorded ss failure, 8 to 7


def short_plan():
    """Every site crossed up and down once, settling on the first site's
    lower code.

    Between sites the code jumps eight codes in one word, over the site just
    crossed. The logic never moves the code that far in a word, so figures()
    judges only the lost and extra edges of such a word.
    """
    phases = [k * bench.CYCLE / SWEEP_PHASES for k in range(SWEEP_PHASES)]
    order = sorted(SITES, key=lambda c: (c - FIRST_SITE) % bench.STEPS)
    words = [((order[0] - 1) % bench.STEPS, 0.0)] * SETTLE_WORDS
    crossings = jumps = 0
    for site in order:
        low = (site - 1) % bench.STEPS
        if words[-1][0] != low:
            words.append((low, phases[jumps % SWEEP_PHASES]))
            jumps += 1
        for code in (site, low):
            words.append((code, BOUNDARY_OFFSETS[crossings % len(BOUNDARY_OFFSETS)]))
            crossings += 1
    return words


def jump_words(words):
    """Indices of the words whose code is more than one step from the one
    before."""
    codes = np.array([code for code, _ in words])
    moves = (np.diff(codes) + bench.STEPS // 2) % bench.STEPS - bench.STEPS // 2
    return [int(k) + 1 for k in np.flatnonzero(np.abs(moves) > 1)]


# ------------------------------------------------------------------------------
# Parts, timing and deck
# ------------------------------------------------------------------------------
def parts(words, count=PARTS):
    """The plan cut into count decks of about equal length. Each deck after
    the first settles on the code that the one before it ends on, so every
    step of the plan is run once, from the same held code."""
    body = words[SETTLE_WORDS:]
    size = -(-len(body) // count)
    pieces = []
    for k in range(count):
        chunk = body[k * size:(k + 1) * size]
        if not chunk:
            break
        held = words[SETTLE_WORDS - 1][0] if k == 0 else body[k * size - 1][0]
        pieces.append([(held, 0.0)] * SETTLE_WORDS + chunk)
    return pieces


def timing(words):
    """ld rising and falling instants and the launch of every word's code.

    Each fall lies within half a cycle of its nominal place, so ld stays low
    for at least 500 ps, three cycles of the interpolator.
    """
    falls = []
    for k, (code, offset) in enumerate(words):
        held = words[k - 1][0] if k else code
        phase = CLOCK_FIRST_RISE + (quadrant(held) + 1) * bench.CYCLE / 4 + offset
        nominal = FIRST_FALL + k * WORD
        falls.append(phase + round((nominal - phase) / bench.CYCLE) * bench.CYCLE)
    falls = np.array(falls)
    rises = falls - WORD / 2
    return rises, falls, rises + LAUNCH


def ld_source(rises, falls, vdd):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - LD_EDGE / 2, 0.0), (rise + LD_EDGE / 2, 1.0),
                   (fall - LD_EDGE / 2, 1.0), (fall + LD_EDGE / 2, 0.0)]
    return (f"bld ld_s 0 v={{{bench.table_text(points, vdd)}}}\n"
            f"rld ld_s ld {SOURCE_OHMS}")


def stop_time(falls):
    return falls[-1] + WORD / 2 + 2 * bench.CYCLE


# Clock pins on the buffer's outputs in the lane, as the characterisation's
# clock_pins deck measures them at each process corner (charge over vdd on a
# rising edge, F). They are transistor gates, so cscale does not apply.
#                two slicers  clkd       clkdb
PIN_LOADS = {
    "tt":       (1.751e-15,  0.458e-15, 0.621e-15),
    "ss":       (1.554e-15,  0.414e-15, 0.547e-15),
    "ff":       (2.062e-15,  0.524e-15, 0.732e-15),
}


def stimulus(vdd, words, max_step, loads):
    """Values of the deck's @...@ fields."""
    rises, falls, launches = timing(words)
    codes = [code for code, _ in words]
    return {
        "@CLOCKS@": bench.quadrature_clocks(vdd, CLOCK_FIRST_RISE, breakpoints=False).rstrip(),
        "@LD@": ld_source(rises, falls, vdd),
        "@CODE@": bench.launched_code("cs", codes, launches, vdd, breakpoints=False).rstrip(),
        "@CODE_OHMS@": f"{SOURCE_OHMS}",
        "@C_SLICERS@": f"{loads[0]:.4e}",
        "@C_CLKD@": f"{loads[1]:.4e}",
        "@C_CLKDB@": f"{loads[2]:.4e}",
        "@MAX_STEP@": f"{max_step:.3e}",
        "@STOP@": f"{stop_time(falls):.6e}",
    }


def deck(corner, cells=None, words=None, max_step=MAX_STEPS[0]):
    words = plan() if words is None else words
    table = spice.corners()[corner]
    body = DECK.read_text()
    for field, text in stimulus(table["vdd"], words, max_step, PIN_LOADS[table["process"]]).items():
        body = body.replace(field, text)
    return spice.compose(body, corner, ["phase_interp", "clk_buf"], title="interpolator sweep", cells=cells)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
IRREGULAR = 0.25                   # a period this far off a cycle is a lost or extra edge


def clock_edges(waves, name, vdd, words=None):
    """Rising edges after the first ld fall; the unit filters settle from
    power-up over the first word."""
    _, falls, _ = timing(plan() if words is None else words)
    edges = clocks.rising_edges(waves["time"], waves[f"v({name})"], vdd / 2)
    return edges[edges > falls[0]]


def jump_windows(words):
    """From the ld fall of each jump word to the next ld fall."""
    _, falls, _ = timing(words)
    ends = np.append(falls[1:], stop_time(falls))
    return [(falls[k], ends[k]) for k in jump_words(words)]


def judged(times, windows):
    """True for every instant outside the windows."""
    keep = np.ones(len(times), dtype=bool)
    for start, end in windows:
        keep &= (times < start) | (times >= end)
    return keep


def figures(waves, vdd, words=None):
    """Periods of both slicer clocks, their spacing and the irregular cycles.

    The spacing is taken after every sp edge followed by exactly one sn edge,
    including those with a code step between the two, which add up to one
    step to the figure. A period more than a quarter cycle off, or an sp edge
    followed by no sn edge or by two, is an irregular cycle. Periods that end
    in a jump word, and spacings with an edge in one, are left out of the
    extremes, but their irregular cycles count.
    """
    words = plan() if words is None else words
    _, falls, _ = timing(words)
    windows = jump_windows(words)
    sp = clock_edges(waves, "sp", vdd, words)
    sn = clock_edges(waves, "sn", vdd, words)
    last = stop_time(falls) - bench.CYCLE
    for name, edges in (("sp", sp), ("sn", sn)):
        if edges[-1] < last:
            raise clocks.ClockError(f"{name} stops at {edges[-1]:.4e} s, before the last code "
                                    f"is in force at {last:.4e} s")

    # spacing
    following = sn[sn > sp[0]]
    spacing, unpaired = clocks.regular_spacings(sp, following)
    counts = np.diff(np.searchsorted(following, sp, side="right"))
    starts = sp[:-1][counts == 1]
    keep = judged(starts, windows) & judged(starts + spacing, windows)
    low, high = clocks.extremes(spacing[keep])

    # periods
    found = {}
    off = 0
    for name, edges in (("sp", sp), ("sn", sn)):
        periods = np.diff(edges)
        off += int(np.count_nonzero(np.abs(periods - bench.CYCLE) > IRREGULAR * bench.CYCLE))
        kept = periods[judged(edges[1:], windows)]
        if kept.size == 0:
            raise clocks.ClockError(f"no {name} period outside the jump words")
        found[name] = kept

    return {
        "pi_period_min_ps": found["sp"].min() * 1e12,
        "pi_period_max_ps": found["sp"].max() * 1e12,
        "pi_sn_period_min_ps": found["sn"].min() * 1e12,
        "pi_sn_period_max_ps": found["sn"].max() * 1e12,
        "pi_spacing_min_ps": low * 1e12,
        "pi_spacing_max_ps": high * 1e12,
        "pi_irregular_cycles": off + unpaired,
        "pi_words": len(falls),
        "pi_jump_words": len(windows),
    }


def run(corner, folder=None, words=None, steps=MAX_STEPS):
    """Run the sweep, or one part of it, down the steps; returns the
    waveforms and the step that finished. Any other failure, or the last
    step's, ends the sweep."""
    folder = Path(folder or spice.ROOT / "build" / "work" / "clock" / f"sweep_{corner}")
    for step in steps:
        try:
            spice.run(deck(corner, words=words, max_step=step), folder, "pi_sweep")
            return spice.read_raw(folder / "pi_sweep.raw"), step
        except spice.SpiceError:
            # ngspice exits non-zero, so the reason is read from the log
            log = folder / "pi_sweep.log"
            stopped = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stopped or step == steps[-1]:
                raise
            log.rename(folder / f"pi_sweep_{step * 1e12:.2f}ps.log")
    raise spice.SpiceError("no step given")


def combined(found):
    """One set of figures from the parts: extremes of the extremes, counts
    added."""
    if not found:
        raise clocks.ClockError("no part of the sweep ran")
    out = {}
    for key in found[0]:
        values = [f[key] for f in found]
        if key.endswith("_min_ps"):
            out[key] = min(values)
        elif key.endswith("_max_ps"):
            out[key] = max(values)
        else:
            out[key] = sum(values)
    return out


def run_parts(corner, folder=None, words=None, count=PARTS):
    """Every part side by side, one ngspice thread each; the figures of all
    and the step each part finished at."""
    folder = Path(folder or spice.ROOT / "build" / "work" / "clock" / f"sweep_{corner}")
    vdd = spice.corners()[corner]["vdd"]
    pieces = parts(plan() if words is None else words, count)

    def one(k):
        words = pieces[k]
        waves, step = run(corner, folder / f"part{k}", words)
        return figures(waves, vdd, words), step

    with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
        found = list(pool.map(one, range(len(pieces))))
    return combined([f for f, _ in found]), [step for _, step in found]


DIGEST_FILES = ("spice/phase_interp.sp", "spice/clk_buf.sp", "benches/pi_sweep.cir", "benches/pi_sweep.py")


def digest(root=spice.ROOT, files=DIGEST_FILES):
    """sha256 of the files one after another, as cat FILES | sha256sum."""
    sha = hashlib.sha256()
    for name in files:
        sha.update((Path(root) / name).read_bytes())
    return sha.hexdigest()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    parser = argparse.ArgumentParser(prog="pi_sweep.py", description="R4 interpolator sweep at one corner.")
    parser.add_argument("--short", action="store_true",
                        help="quadrant boundaries and coarse carries only, one deck")
    parser.add_argument("corner", choices=sorted(spice.corners()))
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv[1:])
    swept = digest()
    if args.short:
        folder = args.folder or spice.ROOT / "build" / "work" / "clock" / f"short_{args.corner}"
        words, count = short_plan(), 1
    else:
        folder, words, count = args.folder, plan(), PARTS
    try:
        found, steps = run_parts(args.corner, folder, words, count)
    except (spice.SpiceError, clocks.ClockError) as error:
        print(f"pi_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ps") else f"{name} = {value}")
    for k, step in enumerate(steps):
        print(f"pi_part{k}_step_ps = {step * 1e12:.2f}")
    print(f"pi_sweep_cpu_s = {cpu_seconds():.1f}")
    print(f"pi_sweep sha256 {swept}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
