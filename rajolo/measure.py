# ==============================================================================
# measure.py -- lane measurements on simulated waveforms
# ==============================================================================
"""Alignment, error count, eye height, drift, energy, phase, thresholds and votes."""

import numpy as np

UI = 83.333e-12
STEP = 2 * UI / 128


class MeasureError(RuntimeError):
    """A measurement that cannot be made from the waveforms given."""


# ------------------------------------------------------------------------------
# Waveform basics
# ------------------------------------------------------------------------------
def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays must be one-dimensional and of equal length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t, v = _arrays(t, v)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    t, v = _arrays(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(times, t, v)


def paired(a, b, start, stop):
    """Instants of a inside [start, stop] and the nearest instant of b to
    each. A pair further apart than half the spacing of a fails, so a
    missing or extra crossing cannot pass as a shift."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    a = a[(a >= start) & (a <= stop)]
    if a.size == 0 or b.size == 0:
        raise MeasureError("no instants to pair in the window")
    right = np.clip(np.searchsorted(b, a), 0, b.size - 1)
    left = np.clip(right - 1, 0, b.size - 1)
    nearest = np.where(np.abs(b[left] - a) <= np.abs(b[right] - a), left, right)
    matched = b[nearest]
    spacing = np.min(np.diff(a)) if a.size > 1 else np.inf
    if np.any(np.abs(matched - a) >= spacing / 2) or np.unique(nearest).size != nearest.size:
        raise MeasureError("instants of the two waveforms do not pair one to one")
    return a, matched


def crossing_shift(t_a, v_a, t_b, v_b, level, start, stop):
    """Largest shift (signed, b minus a) and mean shift of the rising
    crossings of b from those of a inside [start, stop]."""
    a, b = paired(crossings(t_a, v_a, level), crossings(t_b, v_b, level), start, stop)
    shift = b - a
    return float(shift[np.argmax(np.abs(shift))]), float(np.mean(shift))


# ------------------------------------------------------------------------------
# Words to bit streams
# ------------------------------------------------------------------------------
def word_stream(t, bits, strobes, vdd):
    """Bit stream from parallel word outputs, bit 0 of each word first.

    bits holds the waveforms of word bits 0..N-1; each word is read at one
    strobe instant. A level between 35 % and 65 % of vdd is unknown and
    fails the measurement.
    """
    if len(bits) == 0:
        raise MeasureError("no word bits given")
    values = np.array([sample(t, b, strobes) for b in bits])
    unknown = np.abs(values - vdd / 2) < 0.15 * vdd
    if np.any(unknown):
        raise MeasureError(f"{int(np.sum(unknown))} word bits sit at an unknown level")
    return (values.T > vdd / 2).astype(np.int8).reshape(-1)


# ------------------------------------------------------------------------------
# Alignment and errors
# ------------------------------------------------------------------------------
def align(received, sent, first, min_compared, times=None, sent_start=None, max_fraction=0.2):
    """Latency of a received stream against the sent bits.

    received[i] is compared with sent[i - lag] wherever i - lag >= first (the
    settling bits are skipped). Every lag is tried; those with an error
    fraction at or below max_fraction and at least min_compared bits are
    candidates. With times (the instant each received bit was decided) and
    sent_start (launch instant of sent bit 0) the candidate with the
    shortest non-negative delay wins; without them, the fewest errors.
    Returns (lag, errors, compared). No candidate fails the measurement.
    """
    rx = np.asarray(received, dtype=np.int8)
    tx = np.asarray(sent, dtype=np.int8)
    if rx.size == 0 or tx.size == 0:
        raise MeasureError("empty stream")
    best = None
    for lag in range(-tx.size, rx.size):
        lo = max(0, first + lag)
        hi = min(rx.size, tx.size + lag)
        count = hi - lo
        if count < min_compared:
            continue
        errors = int(np.count_nonzero(rx[lo:hi] != tx[lo - lag:hi - lag]))
        if errors > max_fraction * count:
            continue
        if times is not None:
            delay = times[lo] - (sent_start + (lo - lag) * UI)
            if delay < 0:
                continue
            key = (delay, errors)
        else:
            key = (errors, -count)
        if best is None or key < best[0]:
            best = (key, lag, errors, count)
    if best is None:
        raise MeasureError("no alignment between received and sent bits")
    return best[1], best[2], best[3]


# ------------------------------------------------------------------------------
# Eye, drift and phase
# ------------------------------------------------------------------------------
def eye_height(values, bits):
    """Vertical opening: lowest one minus highest zero (negative when closed)."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def worst(values):
    """The lowest of several figures, whatever their order."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    return min(values)


def drift(t, v, start, stop, window):
    """Change of the mean of v between a window after start and one before stop."""
    if stop - start < 2 * window:
        raise MeasureError("run too short for the drift check")
    t, v = _arrays(t, v)
    grid_a = np.linspace(start, start + window, 2001)
    grid_b = np.linspace(stop - window, stop, 2001)
    return float(np.mean(sample(t, v, grid_b)) - np.mean(sample(t, v, grid_a)))


def eye_scan(t, v, instants, bits, offsets):
    """Eye height at each offset from the sampling instants."""
    instants = np.asarray(instants, dtype=float)
    return np.array([eye_height(sample(t, v, instants + d), bits) for d in offsets])


def masked(offsets, heights, window):
    """Heights with those inside window (low, high) replaced by the straight
    line between the nearest scan points either side of it."""
    offsets = np.asarray(offsets, dtype=float)
    heights = np.array(heights, dtype=float)
    if window is None:
        return heights
    low, high = window
    inside = (offsets >= low) & (offsets <= high)
    if not np.any(inside):
        return heights
    if inside[0] or inside[-1]:
        raise MeasureError("the masked window reaches the end of the scan")
    heights[inside] = np.interp(offsets[inside], offsets[~inside], heights[~inside])
    return heights


def eye_centre(t, v, instants, bits, span=UI, resolution=0.5e-12, mask=None):
    """Offset from the sampling instants to the centre of the eye.

    The eye height is scanned over +-span. Offsets inside mask, the window
    that the slicer's own kickback disturbs after its instant, are bridged by
    a straight line. The centre is the midpoint of the eye width at half the
    peak opening (half_height_centre). A positive result means the eye
    centre lies after the sampling instant. Returns the offset, the scan
    offsets and the heights as used.
    """
    offsets = np.arange(-span, span + resolution / 2, resolution)
    heights = masked(offsets, eye_scan(t, v, instants, bits, offsets), mask)
    return half_height_centre(offsets, heights), offsets, heights


def half_height_centre(offsets, heights):
    """Midpoint of the eye width at half the peak opening, each end
    interpolated between scan points; offsets must increase."""
    offsets, heights = _arrays(offsets, heights)
    if offsets.size < 3:
        raise MeasureError("an eye scan needs at least 3 points")
    peak = int(np.argmax(heights))
    if heights[peak] <= 0:
        raise MeasureError("eye closed at every offset")
    half = heights[peak] / 2
    lo = peak
    while lo > 0 and heights[lo - 1] >= half:
        lo -= 1
    hi = peak
    while hi < len(heights) - 1 and heights[hi + 1] >= half:
        hi += 1
    if lo == 0 or hi == len(heights) - 1:
        raise MeasureError("the eye stays above half its opening to the end of the scan")
    left = np.interp(half, [heights[lo - 1], heights[lo]], [offsets[lo - 1], offsets[lo]])
    right = np.interp(half, [heights[hi + 1], heights[hi]], [offsets[hi + 1], offsets[hi]])
    return float((left + right) / 2)


def largest(values):
    """The value of largest magnitude, sign kept, whatever the order."""
    values = [float(x) for x in values]
    if not values:
        raise MeasureError("nothing to pick from")
    if not all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------
def energy_per_bit(t, power, start, stop, bit_time=UI):
    """Mean power over [start, stop] times the bit time."""
    t, p = _arrays(t, power)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("energy window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, t, p)) * bit_time)


# ------------------------------------------------------------------------------
# Edge and error samples
# ------------------------------------------------------------------------------
def decided(t, v, instants, threshold, guard_time=3e-12, guard_volts=5e-3):
    """Sign of v - threshold at each instant, or -1 where it is undecidable.

    A sample is decidable when v - threshold keeps its sign over
    +-guard_time and lies at least guard_volts from the threshold.
    """
    instants = np.asarray(instants, dtype=float)
    centre = sample(t, v, instants) - threshold
    early = sample(t, v, instants - guard_time) - threshold
    late = sample(t, v, instants + guard_time) - threshold
    sure = (np.sign(early) == np.sign(centre)) & (np.sign(late) == np.sign(centre)) \
        & (np.abs(centre) >= guard_volts)
    out = (centre > 0).astype(np.int8)
    out[~sure] = -1
    return out


def compare_decided(words, reference):
    """(mismatches, compared) between word bits and decidable reference bits."""
    words = np.asarray(words)
    reference = np.asarray(reference)
    if words.shape != reference.shape:
        raise MeasureError("streams differ in length")
    mask = reference >= 0
    return int(np.count_nonzero(words[mask] != reference[mask])), int(np.count_nonzero(mask))


def fit_threshold(values, decisions):
    """Threshold of a slicer from the levels it saw and its decisions (1
    above). Among the thresholds that misclassify the fewest decisions, the
    middle of the widest gap between levels is taken. Returns the threshold
    and the count misclassified. Both decisions must be present.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or values.size < 2:
        raise MeasureError("levels and decisions must be equal one-dimensional series")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    if np.all(decisions == 1) or np.all(decisions == 0):
        raise MeasureError("the slicer made only one decision, so its threshold is not seen")
    order = np.argsort(values, kind="stable")
    v, d = values[order], decisions[order]
    # threshold between v[k-1] and v[k]: ones at or below it plus zeros above it
    ones_below = np.concatenate([[0], np.cumsum(d == 1)])
    zeros_above = np.concatenate([np.cumsum((d == 0)[::-1])[::-1], [0]])
    wrong = ones_below + zeros_above
    inner = np.arange(1, v.size)
    fewest = wrong[inner].min()
    best = inner[wrong[inner] == fewest]
    k = best[np.argmax(v[best] - v[best - 1])]
    return float((v[k - 1] + v[k]) / 2), int(fewest)


def threshold_band(values, decisions):
    """Levels between the highest decided 0 and the lowest decided 1, in
    either order: where the decisions overlap, and where no level shows on
    which side the threshold lies. Returns the threshold of fit_threshold,
    the band's low and high ends and the count that the threshold
    misclassifies."""
    threshold, misfits = fit_threshold(values, decisions)
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    ends = sorted((float(values[decisions == 1].min()), float(values[decisions == 0].max())))
    return threshold, ends[0], ends[1], misfits


def decided_band(t, v, instants, low, high, guard_time=3e-12, guard_volts=5e-3):
    """1 where v lies above high, 0 where it lies below low, each with the
    guards of decided, and -1 elsewhere."""
    if low > high:
        raise MeasureError("band ends in the wrong order")
    above = decided(t, v, instants, high, guard_time, guard_volts)
    below = decided(t, v, instants, low, guard_time, guard_volts)
    out = np.full(above.shape, -1, dtype=np.int8)
    out[above == 1] = 1
    out[below == 0] = 0
    return out


def votes(data, edge):
    """Early and late votes of a bang-bang detector.

    Edge bit k lies between data bits k and k+1. At a transition, an edge
    sample equal to the earlier bit means the edge clock is early, one equal
    to the later bit means it is late.
    """
    data = np.asarray(data)
    edge = np.asarray(edge)
    n = min(len(edge), len(data) - 1)
    if n <= 0:
        raise MeasureError("no edge samples")
    d0, d1, e = data[:n], data[1:n + 1], edge[:n]
    moving = d0 != d1
    early = int(np.count_nonzero(moving & (e == d0)))
    late = int(np.count_nonzero(moving & (e == d1)))
    return early, late
