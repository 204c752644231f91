# ==============================================================================
# clocks.py -- spacing of the two half-rate clock phases
# ==============================================================================
"""Even-to-odd spacing of a pair of half-rate clocks.

The spacing is the time from a rising edge of the even clock (sp, ckdp,
ckxp) to the next rising edge of the odd clock (sn, ckdn, ckxn). With the
pair running at 6 GHz it should be half the 166.67 ps period.
"""

import numpy as np

from . import measure
from .bench import CYCLE, UI

PERIOD = CYCLE
SPACING = UI
SPACING_TOLERANCE = 2.5e-12


class ClockError(RuntimeError):
    """A spacing that cannot be measured from the waveforms given."""


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def rising_edges(time, voltage, threshold):
    """Rising crossings of threshold, linearly interpolated."""
    try:
        edges = measure.crossings(time, voltage, threshold, rising=True)
    except measure.MeasureError as error:
        raise ClockError(str(error)) from error
    if edges.size < 2:
        raise ClockError(f"{edges.size} rising edges through {threshold:.3g} V")
    return edges


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ClockError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise ClockError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise ClockError(f"{name} edges are not in time order")
    return edges


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------
def pair_spacings(even, odd):
    """Time from each even edge to the next odd edge.

    Exactly one odd edge must lie between two even edges; none (a stopped odd
    clock) or two (a doubled one) fails. The last even edge is paired only
    when an odd edge follows it within the edges given.
    """
    even = _edges(even, "even")
    odd = _edges(odd, "odd")
    spacings = []
    for k, start in enumerate(even):
        stop = even[k + 1] if k + 1 < even.size else np.inf
        inside = odd[(odd > start) & (odd < stop)]
        if inside.size == 0 and np.isinf(stop):
            break
        if inside.size != 1:
            raise ClockError(f"{inside.size} odd edges after the even edge at {start:.4e} s")
        spacings.append(inside[0] - start)
    if not spacings:
        raise ClockError("no odd edge follows an even edge")
    return np.array(spacings)


def extremes(spacings):
    """Shortest and longest spacing."""
    values = np.asarray(spacings, dtype=float)
    if values.size == 0:
        raise ClockError("no spacings")
    if not np.all(np.isfinite(values)):
        raise ClockError("a spacing is not finite")
    return float(values.min()), float(values.max())


def within(spacings, nominal=SPACING, tolerance=SPACING_TOLERANCE):
    """True when every spacing lies within nominal +- tolerance."""
    low, high = extremes(spacings)
    return nominal - tolerance <= low and high <= nominal + tolerance


def regular_spacings(even, odd):
    """Spacings after the even edges followed by exactly one odd edge, and
    the count of even edges followed by none or by two or more.

    An even edge counts only when another even edge follows it, so the last
    one is left out.
    """
    even = _edges(even, "even")
    odd = _edges(odd, "odd")
    if even.size < 2:
        raise ClockError("fewer than two even edges")
    counts = np.diff(np.searchsorted(odd, even, side="right"))
    following = np.searchsorted(odd, even[:-1], side="right")
    regular = counts == 1
    if not np.any(regular):
        raise ClockError("no even edge is followed by exactly one odd edge")
    return odd[following[regular]] - even[:-1][regular], int(np.count_nonzero(~regular))
