# ==============================================================================
# bench.py -- transmitter, clock and code sources of the lane bench
# ==============================================================================
"""Bench sources written as SPICE text: transmitter, clocks, codes."""

import numpy as np

from . import prbs

UI = 83.333e-12
CYCLE = 2 * UI
WORD = 16 * UI                 # one clk_logic cycle
STEPS = 128                    # interpolator steps per 6 GHz cycle
SWING = 0.5                    # differential volts into a matched load, peak to peak
SOURCE_OHMS = 50.0
EDGE = 25e-12                  # linear ramp, 20 ps from 10 % to 90 %
PAD = 150e-15
AC_CAP = 100e-9
TX_CM = 0.35
HOLD = 1e-6                    # end of every B-source table, past any run


# ------------------------------------------------------------------------------
# Transmitter
# ------------------------------------------------------------------------------
def tx_levels(bits):
    """Open-circuit differential levels: +-SWING behind 2 x 50 ohm gives
    +-SWING/2 (SWING peak to peak) across a matched 100 ohm load."""
    return np.where(np.asarray(bits) > 0, SWING, -SWING)


def tx_pwl(bits, start, edge=EDGE, return_to_zero=False):
    """Breakpoints of the differential open-circuit voltage.

    The source sits at zero differential until start, so the operating point
    has the AC coupling charged to the common-mode difference alone. With
    return_to_zero the source goes back to zero after the last bit, which
    makes a single bit a pulse.
    """
    levels = list(tx_levels(bits)) + ([0.0] if return_to_zero else [])
    points = [(0.0, 0.0), (start, 0.0)]
    previous = 0.0
    for i, level in enumerate(levels):
        t = start + i * UI
        if level != previous:
            points.append((t, previous))
            points.append((t + edge, level))
            previous = level
    points.append((start + len(levels) * UI, previous))
    return points


def pwl_text(points, scale=1.0, offset=0.0):
    body = " ".join(f"{t:.6e} {offset + scale * v:.6g}" for t, v in _monotonic(points))
    return f"pwl({body})"


def table_text(points, scale=1.0, offset=0.0, argument="time"):
    """The same waveform as pwl_text, as a B-source expression.

    ngspice sets a breakpoint at every corner of a PWL or PULSE source and
    restarts there at a tenth of the last step with first-order integration,
    about three extra time points a corner. A B source with a pwl() table
    sets none. The table holds its last value to HOLD, because pwl() carries
    the last segment's slope past its end.
    """
    points = list(_monotonic(points))
    if points[-1][0] < HOLD:
        points.append((HOLD, points[-1][1]))
    body = ", ".join(f"{t:.6e}, {offset + scale * v:.6g}" for t, v in points)
    return f"pwl({argument}, {body})"


def _monotonic(points):
    last = -1.0
    for t, v in points:
        if t <= last:
            t = last + 1e-15
        last = t
        yield t, v


def transmitter(bits, start, return_to_zero=False, breakpoints=True):
    """SPICE lines of the bench transmitter up to its pads (txp, txn).

    Without breakpoints the two sides are B sources with the same table.
    """
    points = tx_pwl(bits, start, return_to_zero=return_to_zero)
    if breakpoints:
        sources = [f"vtxp txsp 0 {pwl_text(points, 0.5, TX_CM)}",
                   f"vtxn txsn 0 {pwl_text(points, -0.5, TX_CM)}"]
    else:
        sources = [f"btxp txsp 0 v={{{table_text(points, 0.5, TX_CM)}}}",
                   f"btxn txsn 0 v={{{table_text(points, -0.5, TX_CM)}}}"]
    return "\n".join([
        "* bench transmitter",
        *sources,
        f"rtxp txsp txp {SOURCE_OHMS}",
        f"rtxn txsn txn {SOURCE_OHMS}",
        f"ctxp txp 0 {PAD}",
        f"ctxn txn 0 {PAD}",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
def quadrature_clocks(vdd, first_rise, breakpoints=True):
    """6 GHz I, Ib, Q, Qb from 50 ohm sources with 20 ps (10-90 %) edges.

    Each clock is low until its first rise. Without breakpoints each is a
    B source reading one period of the trapezoid at the time modulo the
    cycle, behind a 0 V source that keeps i(vci) and the like.
    """
    lines = ["* bench quadrature clocks"]
    half = CYCLE / 2 - EDGE
    period = [(0.0, 0.0), (EDGE, 1.0), (EDGE + half, 1.0), (2 * EDGE + half, 0.0), (CYCLE, 0.0)]
    for name, delay in (("ci", 0.0), ("cq", CYCLE / 4), ("cib", CYCLE / 2), ("cqb", 3 * CYCLE / 4)):
        t0 = first_rise + delay
        if breakpoints:
            lines.append(f"v{name} {name}_s 0 pulse(0 {vdd} {t0:.6e} {EDGE:.3e} {EDGE:.3e} "
                         f"{half:.6e} {CYCLE:.6e})")
        else:
            phase = f"(time-{t0:.6e})-{CYCLE:.6e}*floor((time-{t0:.6e})/{CYCLE:.6e})"
            table = table_text(period, vdd, argument=phase)
            lines.append(f"b{name} {name}_b 0 v={{time < {t0:.6e} ? 0 : {table}}}")
            lines.append(f"v{name} {name}_s {name}_b 0")
        lines.append(f"r{name} {name}_s {name} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def bits_of(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> i) & 1 for i in range(width)]


def static_code(prefix, value, width, vdd):
    """DC sources for a code held by the logic."""
    return "".join(f"v{prefix}{i} {prefix}{i} 0 {vdd * b}\n"
                   for i, b in enumerate(bits_of(value, width)))


def sign_magnitude(value):
    """8-bit sign-magnitude trim word of a signed step count."""
    if not -127 <= value <= 127:
        raise ValueError("trim out of range")
    return (128 if value < 0 else 0) | abs(value)


def triangle(centre, depth, count, start=-1, offset=None):
    """Dither codes, one a word: a triangle of +-depth around centre.

    start = -1 begins at the low extreme, +1 at the high one; an offset
    begins there instead, moving up. Codes wrap modulo the 128
    interpolator steps.
    """
    if offset is None:
        offset = -depth if start < 0 else depth
        direction = 1 if start < 0 else -1
    else:
        direction = 1
    codes = []
    for _ in range(count):
        codes.append((centre + offset) % STEPS)
        if abs(offset + direction) > depth:
            direction = -direction
        offset += direction
    return codes


SKEW = 20e-12


def launched_code(prefix, codes, launch_times, vdd, skew=SKEW, edge=EDGE, breakpoints=True):
    """PWL sources for a code the logic launches once a word.

    Bit i moves at launch + (+skew for even i, -skew for odd i), the bus skew
    of the routed logic. Without breakpoints the bits are B sources.
    """
    lines = []
    for i in range(7):
        delay = skew if i % 2 == 0 else -skew
        level = (codes[0] >> i) & 1
        points = [(0.0, level)]
        for code, t in zip(codes[1:], launch_times[1:]):
            new = (code >> i) & 1
            if new != level:
                points.append((t + delay, level))
                points.append((t + delay + edge, new))
                level = new
        if breakpoints:
            lines.append(f"v{prefix}{i} {prefix}{i} 0 {pwl_text(points, vdd)}")
        else:
            lines.append(f"b{prefix}{i} {prefix}{i} 0 v={{{table_text(points, vdd)}}}")
    return "\n".join(lines) + "\n"


# Slicers, supply groups and words of rx_lane (spice/rx_lane.sp), in port order
LANE_SLICERS = ("d0", "d1", "e0", "e1", "x0", "x1")
SUPPLY_GROUPS = ("fe", "dfe", "sl", "pi", "ck", "ds")
WORD_NAMES = ("data", "edge", "err")


def lane_instance():
    """SPICE lines of the rx_lane instance on the benches' node names: pads,
    quadrature clocks, codes pid/pix, boosts, tap, trims t<slicer><bit>, cal,
    pd, rst, the 8-bit words, clk_word, clk_logic and one vdd_<group> a supply
    group; then 1 fF of logic input on every word bit."""
    lines = ["xlane padp padn ci cib cq cqb",
             "+ " + " ".join(f"pid{i}" for i in range(7)),
             "+ " + " ".join(f"pix{i}" for i in range(7)),
             "+ ba0 ba1 ba2 bb0 bb1 bb2 tap0 tap1 tap2 tap3 tap4"]
    lines += ["+ " + " ".join(f"t{s}{i}" for i in range(8)) for s in LANE_SLICERS]
    lines += ["+ cal pd rst"]
    lines += ["+ " + " ".join(f"{w}{i}" for i in range(8)) for w in WORD_NAMES]
    lines += ["+ clk_word clk_logic", "+ " + " ".join(f"vdd_{g}" for g in SUPPLY_GROUPS) + " 0 rx_lane"]
    lines += ["* logic inputs on the word outputs"]
    lines += [f"cl{w}{i} {w}{i} 0 1f" for w in WORD_NAMES for i in range(8)]
    return lines


def pattern(count, seed=0x7F):
    return prbs.prbs7(count, seed)
