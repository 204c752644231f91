#!/usr/bin/env python3
# ==============================================================================
# pi_sweep.py -- interpolator sweep bench, sp period check
# ==============================================================================
"""Interpolator sweep bench.

Runs benches/pi_sweep.cir at one corner with the code stepped once an ld cycle
through 0..127, both wraps and back down to 0, and prints the shortest and
longest periods of sp and sn and of the even-to-odd spacing.
Usage: pi_sweep.py CORNER
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, clocks, spice  # noqa: E402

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
def clock_edges(waves, name, vdd):
    edges = clocks.rising_edges(waves["time"], waves[f"v({name})"], vdd / 2)
    return edges[edges > SETTLE - bench.CYCLE]


def steps_covered(edges):
    """Code steps whose two ld cycles lie inside the measured edges."""
    if edges.size == 0:
        return 0
    return sum(1 for k in range(1, len(SWEEP))
               if LD_FIRST_RISE + (k + 1) * LD_PERIOD <= edges[-1])


def figures(waves, vdd):
    """Periods of both slicer clocks and their spacing over the sweep (ps).

    The spacing is taken after every sp edge, including those with a code
    step before the next sn edge, which add up to one step to the figure.
    """
    sp = clock_edges(waves, "sp", vdd)
    sn = clock_edges(waves, "sn", vdd)
    swept = steps_covered(sp)
    if swept != len(SWEEP) - 1:
        raise clocks.ClockError(f"the run covers {swept} of {len(SWEEP) - 1} code steps")
    spacing = clocks.pair_spacings(sp, sn[sn > sp[0]])
    low, high = clocks.extremes(spacing)
    return {
        "pi_period_min_ps": np.diff(sp).min() * 1e12,
        "pi_period_max_ps": np.diff(sp).max() * 1e12,
        "pi_sn_period_min_ps": np.diff(sn).min() * 1e12,
        "pi_sn_period_max_ps": np.diff(sn).max() * 1e12,
        "pi_spacing_min_ps": low * 1e12,
        "pi_spacing_max_ps": high * 1e12,
        "pi_codes_swept": swept,
    }


def run(corner, folder=None):
    """Run the sweep; returns the waveforms."""
    folder = Path(folder or spice.ROOT / "build" / "work" / "clock" / f"sweep_{corner}")
    spice.run(deck(corner), folder, "pi_sweep")
    return spice.read_raw(folder / "pi_sweep.raw")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if len(argv) != 2 or argv[1] not in spice.corners():
        print(f"usage: {argv[0]} CORNER", file=sys.stderr)
        return 2
    corner = argv[1]
    try:
        waves = run(corner)
        found = figures(waves, spice.corners()[corner]["vdd"])
    except (spice.SpiceError, clocks.ClockError) as error:
        print(f"pi_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ps") else f"{name} = {value}")
    print(f"pi_sweep_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
