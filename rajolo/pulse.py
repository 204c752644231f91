# ==============================================================================
# pulse.py -- cursors and DFE eye estimate from a pulse response
# ==============================================================================
"""Cursors of a pulse response and the eye a one-tap DFE leaves."""

import numpy as np

from .measure import UI, MeasureError, sample


def cursors(t, y, instant, pre=2, post=8):
    """Pulse response sampled at instant + k*UI for k = -pre..post."""
    k = np.arange(-pre, post + 1)
    return k, sample(t, y, instant + k * UI)


def dfe_eye(k, h, tap):
    """Vertical eye opening, peak to peak, left by a one-tap DFE.

    Every cursor but the main one closes the eye by its magnitude; the
    first post-cursor does so by what the tap leaves of it.
    """
    k = np.asarray(k)
    h = np.asarray(h, dtype=float)
    if not np.any(k == 0) or not np.any(k == 1):
        raise MeasureError("cursor set needs the main cursor and the first post-cursor")
    main = h[k == 0][0]
    residual_h1 = abs(h[k == 1][0] - tap)
    others = np.sum(np.abs(h[(k != 0) & (k != 1)]))
    return 2 * (main - residual_h1 - others)


def best_instant(t, y, tap_of, span=50e-12, resolution=1e-12, pre=2, post=8):
    """Sampling instant near the pulse peak that leaves the widest DFE eye.

    tap_of maps a wanted h1 to the h1 the tap can give. Returns
    (instant, eye, cursors).
    """
    peak = t[int(np.argmax(y))]
    best = None
    for offset in np.arange(-span, span + resolution / 2, resolution):
        instant = peak + offset
        k, h = cursors(t, y, instant, pre, post)
        tap = tap_of(h[k == 1][0])
        eye = dfe_eye(k, h, tap)
        if best is None or eye > best[1]:
            best = (instant, eye, (k, h, tap))
    return best


# ------------------------------------------------------------------------------
# Ones level and residual ISI
# ------------------------------------------------------------------------------
def _split(k, h):
    k = np.asarray(k)
    h = np.asarray(h, dtype=float)
    if k.shape != h.shape or k.ndim != 1:
        raise MeasureError("cursor indices and values must be one-dimensional and of equal length")
    if not np.all(np.isfinite(h)):
        raise MeasureError("cursor holds a non-finite value")
    if np.count_nonzero(k == 0) != 1 or np.count_nonzero(k == 1) != 1:
        raise MeasureError("cursor set needs exactly one main cursor and one first post-cursor")
    return k, h


def ones_level(k, h):
    """Highest level a one can reach: the main cursor plus every other
    cursor's magnitude, the first post-cursor included."""
    k, h = _split(k, h)
    main = h[k == 0][0]
    if main <= 0:
        raise MeasureError("main cursor is not positive")
    return float(main + np.sum(np.abs(h[k != 0])))


def isi_beyond_h1(k, h):
    """Sum of the magnitudes of every cursor but the main one and h1."""
    k, h = _split(k, h)
    return float(np.sum(np.abs(h[(k != 0) & (k != 1)])))


def peak_lag(t, a, b):
    """Time by which the peak of b follows the peak of a."""
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if t.shape != a.shape or t.shape != b.shape or t.size < 3:
        raise MeasureError("pulse arrays must share one time axis")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("pulse holds a non-finite value")
    return float(t[int(np.argmax(b))] - t[int(np.argmax(a))])
