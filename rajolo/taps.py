# ==============================================================================
# taps.py -- summer h1 tables from the tap deck's rows
# ==============================================================================
"""h1 against tap code, balanced and with the main pair steered."""

import numpy as np

from .measure import MeasureError

CODES = 32


def tap_rows(text, count=CODES):
    """Rows "tap_row code v0n v0p vpn vpp vmn vmp" of the h1 deck's log, as a
    (count, 3, 2) array indexed by code, main input (0, +full, -full) and tap
    side (tapn high, tapp high)."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "tap_row":
            continue
        if len(words) != 8:
            raise MeasureError(f"garbled tap row: {line.strip()}")
        try:
            code = int(float(words[1]))
            values = [float(w) for w in words[2:]]
        except ValueError as exc:
            raise MeasureError(f"garbled tap row: {line.strip()}") from exc
        if code in rows or not 0 <= code < count or not np.all(np.isfinite(values)):
            raise MeasureError(f"bad tap row: {line.strip()}")
        rows[code] = values
    if len(rows) != count:
        raise MeasureError(f"{len(rows)} tap rows found, {count} expected")
    return np.array([rows[c] for c in range(count)]).reshape(count, 3, 2)


def h1_tables(rows):
    """Half the output change between the two tap sides: balanced, with
    the main pair steered positive and steered negative."""
    rows = np.asarray(rows, dtype=float)
    h1 = (rows[:, :, 0] - rows[:, :, 1]) / 2
    return h1[:, 0], h1[:, 1], h1[:, 2]
