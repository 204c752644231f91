# ==============================================================================
# kickback.py -- slicer kickback at the summer output
# ==============================================================================
"""Ramp plan and readings of the slicers' kick at the summer output."""

import numpy as np

from . import measure
from .bench import CYCLE

STATES = ("one", "zero")

SETTLE_CYCLES = 2              # ahead of the first state
GAP_CYCLES = 2                 # after the flip, while the tap changes over
FLIP_AFTER = 100e-12           # into a cycle, clear of both data clocks' edges
FLIP_EDGE = 20e-12
STOP_AFTER = 100e-12           # past the last odd crossing, for its decision


class KickError(RuntimeError):
    """A kickback run that cannot be judged."""


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def plan(centres, half, cycles, hold):
    """Ramp and state sources of one run.

    centres gives each state's ramp centre at the odd summer input, half its
    half span, cycles the clock cycles it spans. hold is the even summer's
    input, positive while the previous bit is one. Returns the ramp points,
    the state points, each state's window and the stop time.
    """
    if len(centres) != len(STATES) or cycles < 3 or half <= 0 or hold <= 0:
        raise KickError("a plan needs a centre for each state, three cycles or more and positive spans")
    ramp, state, windows = [], [(0.0, hold)], []
    first = SETTLE_CYCLES
    for name, centre in zip(STATES, centres):
        start, end = first * CYCLE, (first + cycles) * CYCLE
        low, high = centre - half, centre + half
        if name == "one":
            ramp += [(0.0, low), (start, low)]
        else:
            flip = windows[-1][1] + FLIP_AFTER
            ramp += [(flip, ramp[-1][1]), (flip + FLIP_EDGE, low), (start, low)]
            state += [(flip, hold), (flip + FLIP_EDGE, -hold)]
        ramp.append((end, high))
        windows.append((start, end))
        first += cycles + GAP_CYCLES
    stop = windows[-1][1] + STOP_AFTER
    ramp.append((stop, ramp[-1][1]))
    state.append((stop, state[-1][1]))
    return ramp, state, windows, stop


def centre(inputs, outputs):
    """Input at which a rising DC transfer crosses zero, and its slope
    there."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise KickError("a transfer needs two finite points or more, as many outputs as inputs")
    if np.any(np.diff(x) <= 0):
        raise KickError("the inputs do not rise")
    rising = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    if rising.size != 1:
        raise KickError(f"the transfer crosses zero rising {rising.size} times")
    i = rising[0]
    slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
    return float(x[i] - y[i] / slope), float(slope)


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------
def read(t, level, clock, decision, previous, vdd, windows, aperture, read_after):
    """Levels at the crossing and the instant, decisions and the previous bit
    of every odd clock inside each window.

    level is the odd summer's differential output, decision its data
    slicer's feedback pair (fbp - fbn) and previous the even slicer's, which
    drives the tap gates. Every window must hold three crossings or more,
    every decision and every previous bit must sit beyond half a supply, and
    the previous bit must match its state throughout.
    """
    if len(windows) != len(STATES):
        raise KickError(f"{len(windows)} windows for {len(STATES)} states")
    if not 0 < aperture < CYCLE / 4:
        raise KickError(f"aperture {aperture * 1e12:.2f} ps out of range")
    edges = measure.crossings(t, clock, vdd / 2)
    out = {}
    for name, (start, end) in zip(STATES, windows):
        at = edges[(edges > start) & (edges < end)]
        if at.size < 3:
            raise KickError(f"{at.size} clock crossings in the {name} window")
        if at[-1] + read_after > t[-1]:
            raise KickError(f"the run stops before the last decision of the {name} window")
        fb = measure.sample(t, decision, at + read_after)
        tap = measure.sample(t, previous, at)
        if np.any(np.abs(fb) < vdd / 2):
            raise KickError(f"an undecided slicer in the {name} window")
        want = 1 if name == "one" else -1
        if np.any(np.sign(tap) != want) or np.any(np.abs(tap) < vdd / 2):
            raise KickError(f"the previous bit leaves its state in the {name} window")
        out[name] = {"level": measure.sample(t, level, at),
                     "instant": measure.sample(t, level, at + aperture),
                     "decision": fb > 0}
    return out


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def line(levels, steps):
    """Least-squares offset and slope of steps against levels, and the rms
    residual."""
    levels = np.asarray(levels, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if levels.shape != steps.shape or levels.size < 3:
        raise KickError("a line needs three points or more, as many steps as levels")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(steps)):
        raise KickError("a level or a step is not finite")
    if np.ptp(levels) <= 0:
        raise KickError("the levels do not spread")
    a = np.vstack([np.ones_like(levels), levels]).T
    (offset, slope), *_ = np.linalg.lstsq(a, steps, rcond=None)
    residual = float(np.sqrt(np.mean((steps - a @ (offset, slope)) ** 2)))
    return float(offset), float(slope), residual


def threshold(levels, decisions):
    """Level midway between the last zero and the first one of a rising
    ramp, and the spacing of the two. Fails unless the decisions change
    exactly once, from zero to one."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.size < 2:
        raise KickError("as many decisions as levels, two or more")
    if np.any(np.diff(levels) <= 0):
        raise KickError("the levels do not rise")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size != 1 or decisions[0] or not decisions[-1]:
        raise KickError("the decisions do not change once from zero to one inside the ramp")
    i = changes[0]
    return float((levels[i] + levels[i + 1]) / 2), float(levels[i + 1] - levels[i])


def review(cycles):
    """Figures of a run that ramps through the data threshold in each state.

    Each state's step is taken from its line at the mean of the two
    thresholds, so the previous-bit step (one minus zero) holds no part of
    the slope.
    """
    lines, thresholds, spacing = {}, {}, []
    for name in STATES:
        c = cycles[name]
        lines[name] = line(c["level"], c["instant"] - c["level"])
        thresholds[name], step = threshold(c["level"], c["decision"])
        spacing.append(step)
    middle = (thresholds["one"] + thresholds["zero"]) / 2
    steps = {name: lines[name][0] + lines[name][1] * middle for name in STATES}
    slope = (lines["one"][1] + lines["zero"][1]) / 2
    return {
        "kick_step_one_mv": 1e3 * steps["one"],
        "kick_step_zero_mv": 1e3 * steps["zero"],
        "kick_prev_bit_step_mv": 1e3 * (steps["one"] - steps["zero"]),
        "kick_threshold_one_mv": 1e3 * thresholds["one"],
        "kick_threshold_zero_mv": 1e3 * thresholds["zero"],
        "kick_threshold_spread_mv": 1e3 * (thresholds["one"] - thresholds["zero"]),
        "kick_threshold_resolution_mv": 1e3 * max(spacing),
        "kick_slope": slope,
        "kick_fit_residual_mv": 1e3 * max(lines["one"][2], lines["zero"][2]),
    }


def gain(cycles):
    """Summer output at the instant over the level ahead of the kick, from
    one slope fitted to both states with an offset of its own for each, and
    the rms residual of the fit."""
    levels, steps, columns = [], [], []
    for i, name in enumerate(STATES):
        c = cycles[name]
        if np.asarray(c["level"]).size < 3:
            raise KickError(f"fewer than three cycles in the {name} state")
        levels.append(np.asarray(c["level"], dtype=float))
        steps.append(np.asarray(c["instant"], dtype=float) - levels[-1])
        columns.append(np.full(levels[-1].size, i))
    level, step, state = np.concatenate(levels), np.concatenate(steps), np.concatenate(columns)
    if not np.all(np.isfinite(level)) or not np.all(np.isfinite(step)):
        raise KickError("a level or a step is not finite")
    a = np.vstack([state == 0, state == 1, level]).T.astype(float)
    if np.linalg.matrix_rank(a) < 3:
        raise KickError("the levels do not spread")
    coefficients, *_ = np.linalg.lstsq(a, step, rcond=None)
    residual = float(np.sqrt(np.mean((step - a @ coefficients) ** 2)))
    return 1.0 + float(coefficients[2]), residual
