#!/usr/bin/env python3
# ==============================================================================
# pi_sweep.py -- interpolator sweep bench, sp period check
# ==============================================================================
"""Interpolator sweep bench.

Runs benches/pi_sweep.cir at one corner with the code stepped once an ld cycle
through 0..127, both wraps and back down to 0, and prints the shortest and
longest period of sp. Usage: pi_sweep.py CORNER
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, spice  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".cir")

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
SWEEP = list(range(128)) + [0, 1, 0] + list(range(127, -1, -1))
CLOCK_FIRST_RISE = 20e-12
LD_PERIOD = 2 * bench.CYCLE        # ld at 3 GHz, one code step every two cycles
LD_EDGE = 10e-12
LAUNCH = 100e-12                   # code launch after ld rising, plus bus skew
SETTLE = 1.0e-9                    # unit filters settled before the first step

# ld falls 57 ps after a rising edge of ci. The latched code then changes 30 to
# 37 ps after a quadrature edge, clear of the closing edge of the retime pulse
# at every corner.
LD_FIRST_RISE = SETTLE + 57e-12 - LD_PERIOD / 2 + CLOCK_FIRST_RISE + bench.EDGE / 2


def stimulus(vdd):
    """Values of the deck's @...@ fields."""
    launches = [LD_FIRST_RISE + k * LD_PERIOD + LAUNCH for k in range(len(SWEEP))]
    stop = LD_FIRST_RISE + len(SWEEP) * LD_PERIOD + 2 * bench.CYCLE
    ld = (f"vld ld 0 pulse(0 {vdd} {LD_FIRST_RISE:.6e} {LD_EDGE:.3e} {LD_EDGE:.3e} "
          f"{LD_PERIOD / 2 - LD_EDGE:.6e} {LD_PERIOD:.6e})")
    return {
        "@CLOCKS@": bench.quadrature_clocks(vdd, CLOCK_FIRST_RISE).rstrip(),
        "@LD@": ld,
        "@CODE@": bench.launched_code("c", SWEEP, launches, vdd).rstrip(),
        "@STOP@": f"{stop:.6e}",
    }


def deck(corner):
    vdd = spice.corners()[corner]["vdd"]
    body = DECK.read_text()
    for field, text in stimulus(vdd).items():
        body = body.replace(field, text)
    return spice.compose(body, corner, ["phase_interp", "clk_buf"], title="interpolator sweep")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def rising_crossings(time, voltage, threshold):
    """Times at which voltage rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    k = np.nonzero(below & above)[0]
    fraction = (threshold - voltage[k]) / (voltage[k + 1] - voltage[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def sp_edges(waves, vdd):
    edges = rising_crossings(waves["time"], waves["v(sp)"], vdd / 2)
    return edges[edges > SETTLE - bench.CYCLE]


def steps_covered(edges):
    """Code steps whose two ld cycles lie inside the measured edges."""
    if edges.size == 0:
        return 0
    return sum(1 for k in range(1, len(SWEEP))
               if LD_FIRST_RISE + (k + 1) * LD_PERIOD <= edges[-1])


def run(corner, folder=None):
    """Run the sweep; returns the waveforms."""
    folder = Path(folder or spice.ROOT / "build" / "work" / "clock" / f"sweep_{corner}")
    spice.run(deck(corner), folder, "pi_sweep")
    return spice.read_raw(folder / "pi_sweep.raw")


def main(argv):
    if len(argv) != 2 or argv[1] not in spice.corners():
        print(f"usage: {argv[0]} CORNER", file=sys.stderr)
        return 2
    corner = argv[1]
    try:
        waves = run(corner)
    except spice.SpiceError as error:
        print(f"pi_sweep: {error}", file=sys.stderr)
        return 1
    edges = sp_edges(waves, spice.corners()[corner]["vdd"])
    periods = np.diff(edges)
    if periods.size == 0:
        print("pi_sweep: no sp periods found", file=sys.stderr)
        return 1
    print(f"pi_period_min_ps = {periods.min() * 1e12:.3f}")
    print(f"pi_period_max_ps = {periods.max() * 1e12:.3f}")
    print(f"pi_codes_swept = {steps_covered(edges)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
