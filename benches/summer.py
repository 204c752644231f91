#!/usr/bin/env python3
# ==============================================================================
# summer.py -- summer linearity, tap headroom and h1 of the pulse
# ==============================================================================
"""Summer linearity, tap headroom and h1 of the pulse at one corner.

    summer.py CORNER [--boost B1 B2] [--folder F]

Without --boost the boosts are the register reset values in rtl/rx_pkg.sv.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from rajolo import bench, pulse, spice  # noqa: E402
from rajolo.taps import h1_tables, tap_rows  # noqa: E402,F401
from rajolo.measure import MeasureError  # noqa: E402

ROOT = spice.ROOT
PACKAGE = ROOT / "rtl" / "rx_pkg.sv"
BLOCKS = ["rx_term", "ctle_stage", "dfe_summer", "strongarm"]

PULSE_START = 0.2e-9
PULSE_TAIL = 2.3e-9                 # after the line delay, room for 20 post-cursors
PRE, POST = 2, 20
FULL_STEER = 0.3                    # differential input that steers the main pair fully
CODES = 32
FIRST_CODE = 6                      # the tap is judged from the smallest trained code up

LINEARITY_MIN_PCT = 70.0
H1_DEVIATION_MAX_PCT = 10.0
H1_CODES_MIN = 6.0
H1_CODES_MAX = 31.0


class SummerError(RuntimeError):
    """A summer bench that could not be judged."""


# ------------------------------------------------------------------------------
# Register reset values
# ------------------------------------------------------------------------------
def boost_reset(text):
    """BOOST1_RESET and BOOST2_RESET from the package source."""
    values = []
    for name in ("BOOST1_RESET", "BOOST2_RESET"):
        found = re.findall(rf"localparam\s+logic\s*\[2:0\]\s+{name}\s*=\s*3'd([0-7])\s*;", text)
        if len(found) != 1:
            raise SummerError(f"rx_pkg.sv gives no single 3-bit {name}")
        values.append(int(found[0]))
    return tuple(values)


# ------------------------------------------------------------------------------
# Summer transfer curve
# ------------------------------------------------------------------------------
def _curve(vin, vout):
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 5:
        raise MeasureError("transfer curve needs matching input and output arrays")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("transfer curve holds a non-finite value")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("transfer curve input must increase")
    return vin, vout


def incremental_gain(vin, vout, level):
    """Slope of the transfer curve at an input level, by interpolation of
    the central-difference slope."""
    vin, vout = _curve(vin, vout)
    if not vin[1] <= level <= vin[-2]:
        raise MeasureError(f"input level {level:.4g} V lies outside the swept range")
    return float(np.interp(level, vin, np.gradient(vout, vin)))


def linearity_pct(zero_curve, level, tap_curves):
    """Worst incremental gain at +-level over the curves with the tap on,
    as a percentage of the tap-off curve's gain at zero.

    zero_curve and each of tap_curves are (vin, vout) pairs. Returns
    (gain at zero, worst percentage).
    """
    if level <= 0:
        raise MeasureError("ones level must be positive")
    if not tap_curves:
        raise MeasureError("no curve with the tap on")
    gain0 = incremental_gain(*zero_curve, 0.0)
    if gain0 <= 0:
        raise MeasureError("summer gain at zero is not positive")
    worst = min(incremental_gain(vin, vout, s * level)
                for vin, vout in tap_curves for s in (1, -1))
    return gain0, 100.0 * worst / gain0


# ------------------------------------------------------------------------------
# h1 against tap code
# ------------------------------------------------------------------------------
def h1_deviation_pct(balanced, steered, first=FIRST_CODE):
    """Worst |steered / balanced - 1| over codes first..last and over every
    steered table, in percent. Returns (percent, code, signed percent)."""
    balanced = np.asarray(balanced, dtype=float)
    if not steered:
        raise MeasureError("no steered table")
    if np.any(balanced[first:] <= 0):
        raise MeasureError("balanced h1 is not positive over the judged codes")
    worst = None
    for table in steered:
        table = np.asarray(table, dtype=float)
        if table.shape != balanced.shape:
            raise MeasureError("steered and balanced tables differ in length")
        ratio = 100 * (table[first:] / balanced[first:] - 1)
        k = int(np.argmax(np.abs(ratio)))
        if worst is None or abs(ratio[k]) > worst[0]:
            worst = (float(abs(ratio[k])), first + k, float(ratio[k]))
    return worst


def h1_codes(h1, balanced):
    """Fractional tap code whose balanced h1 equals h1, on the table; beyond
    the last code the last step is extended."""
    balanced = np.asarray(balanced, dtype=float)
    if balanced.ndim != 1 or balanced.size < 2 or not np.all(np.isfinite(balanced)):
        raise MeasureError("tap table is empty or garbled")
    if np.any(np.diff(balanced) <= 0):
        raise MeasureError("tap table is not monotonic")
    if h1 <= balanced[0]:
        return float((h1 - balanced[0]) / (balanced[1] - balanced[0]))
    if h1 >= balanced[-1]:
        return float(balanced.size - 1 + (h1 - balanced[-1]) / (balanced[-1] - balanced[-2]))
    return float(np.interp(h1, balanced, np.arange(balanced.size)))


def tap_for(balanced):
    """The h1 a trained tap gives for a wanted h1: the nearest code in range."""
    def tap_of(wanted):
        return float(balanced[int(np.argmin(np.abs(np.asarray(balanced) - wanted)))])
    return tap_of


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def nodes_of(value, width):
    return " ".join("vdd" if b else "0" for b in bench.bits_of(value, width))


def run_pulse(corner, boosts, folder):
    body = (ROOT / "spice" / "channel.sp").read_text() + (ROOT / "benches" / "pulse.cir").read_text()
    stop = PULSE_START + lane.channel_delay() + PULSE_TAIL
    body = body.replace("@TRANSMITTER@", bench.transmitter([1], PULSE_START, return_to_zero=True))
    body = body.replace("@BA@", nodes_of(boosts[0], 3)).replace("@BB@", nodes_of(boosts[1], 3))
    body = body.replace("@STOP@", f"{stop:.4e}")
    deck = spice.compose(body, corner, BLOCKS, title="summer pulse")
    spice.run(deck, folder, "pulse")
    w = spice.read_raw(folder / "pulse.raw")
    y_in = w["v(c2p)"] - w["v(c2n)"]
    y_out = w["v(s0p)"] - w["v(s0n)"]
    common = float((w["v(c2p)"][0] + w["v(c2n)"][0]) / 2)
    return w["time"], y_in - y_in[0], y_out - y_out[0], common


def run_linearity(corner, common, code, folder):
    body = f".param in_cm={common:.5f} code={code}\n" + (ROOT / "benches" / "dfe" / "summer_linearity.cir").read_text()
    deck = spice.compose(body, corner, ["dfe_summer", "strongarm"], title="summer linearity")
    spice.run(deck, folder, "linearity")
    curves = {}
    for state in ("off", "tapp", "tapn"):
        w = spice.read_raw(folder / f"lin_{state}.raw")
        curves[state] = (w["v(vd)"], w["v(outp)"] - w["v(outn)"])
    return curves


def run_h1(corner, common, folder):
    body = f".param in_cm={common:.5f} full={FULL_STEER}\n" + (ROOT / "benches" / "dfe" / "summer_h1.cir").read_text()
    deck = spice.compose(body, corner, ["dfe_summer", "strongarm"], title="summer h1")
    spice.run(deck, folder, "h1")
    return tap_rows((folder / "h1.log").read_text(errors="replace"))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--boost", nargs=2, type=int, metavar=("B1", "B2"))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        parser.error(f"no corner named {args.corner}")
    if args.boost:
        boosts = tuple(args.boost)
        if not all(0 <= b <= 7 for b in boosts):
            parser.error("boost codes are 0 to 7")
    else:
        if not PACKAGE.exists():
            raise SummerError(f"{PACKAGE} is missing")
        boosts = boost_reset(PACKAGE.read_text())
    folder = Path(args.folder) if args.folder else ROOT / "build" / "work" / "summer" / args.corner

    # pulse at the summer input and output
    t, y_in, y_out, common = run_pulse(args.corner, boosts, folder / "pulse")

    # h1 against tap code
    rows = run_h1(args.corner, common, folder / "h1")
    balanced, steered_pos, steered_neg = h1_tables(rows)
    deviation, worst_code, signed = h1_deviation_pct(balanced, [steered_pos, steered_neg])

    # cursors at the instant a trained one-tap DFE would pick
    instant, eye, (k, h_out, tap) = pulse.best_instant(t, y_out, tap_for(balanced), pre=PRE, post=POST)
    lag = pulse.peak_lag(t, y_in, y_out)
    _, h_in = pulse.cursors(t, y_in, instant - lag, PRE, POST)
    ones = pulse.ones_level(k, h_in)
    h0 = float(h_out[k == 0][0])
    h1 = float(h_out[k == 1][0])
    codes = h1_codes(h1, balanced)
    trained = int(min(CODES - 1, max(0, round(codes))))

    # linearity at the ones level with the trained tap steering
    curves = run_linearity(args.corner, common, trained, folder / "linearity")
    gain0, linear = linearity_pct(curves["off"], ones, [curves["tapp"], curves["tapn"]])
    clip = float(np.max(np.abs(curves["off"][1])))
    steer = 100 * float(np.interp(FULL_STEER, *curves["off"])) / float(curves["off"][1][-1])

    cpu = cpu_seconds()
    print(f"summer_boost1 = {boosts[0]}")
    print(f"summer_boost2 = {boosts[1]}")
    print(f"summer_input_cm_v = {common:.4f}")
    print(f"summer_gain_zero = {gain0:.4g}")
    print(f"summer_ones_level_mv = {1e3 * ones:.4g}")
    print(f"summer_gain_ones_pct = {linear:.4g}")
    print(f"summer_clip_mv = {1e3 * clip:.4g}")
    print(f"summer_full_steer_pct = {steer:.4g}")
    print(f"summer_h1_lsb_mv = {1e3 * balanced[1]:.4g}")
    print(f"summer_h1_full_mv = {1e3 * balanced[-1]:.4g}")
    print(f"summer_h1_steered_dev_pct = {deviation:.4g}")
    print(f"summer_h1_steered_worst_code = {worst_code}")
    print(f"summer_h1_steered_signed_pct = {signed:.4g}")
    print(f"pulse_h0_mv = {1e3 * h0:.4g}")
    print(f"pulse_h1_mv = {1e3 * h1:.4g}")
    print(f"pulse_h1_codes = {codes:.4g}")
    print(f"pulse_isi_mv = {1e3 * pulse.isi_beyond_h1(k, h_out):.4g}")
    print(f"pulse_dfe_eye_mv = {1e3 * eye:.4g}")
    print(f"summer_cpu_s = {cpu:.1f}")

    misses = []
    if linear < LINEARITY_MIN_PCT:
        misses.append(f"gain at the ones level {linear:.1f} % of the gain at zero, below {LINEARITY_MIN_PCT:.0f} %")
    if deviation > H1_DEVIATION_MAX_PCT:
        misses.append(f"h1 steered {signed:+.1f} % from balanced at code {worst_code}, beyond {H1_DEVIATION_MAX_PCT:.0f} %")
    if not H1_CODES_MIN <= codes <= H1_CODES_MAX:
        misses.append(f"h1 of the pulse is {codes:.1f} tap codes, outside {H1_CODES_MIN:.0f} to {H1_CODES_MAX:.0f}")
    for text in misses:
        print(f"summer {args.corner}: FAIL: {text}")
    if not misses:
        print(f"summer {args.corner}: pass")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SummerError, MeasureError, spice.SpiceError, lane.LaneError) as exc:
        print(f"summer: {exc}", file=sys.stderr)
        sys.exit(1)
