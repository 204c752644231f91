#!/usr/bin/env python3
# ==============================================================================
# kickback.py -- previous-bit kick step at the summer output
# ==============================================================================
"""Slicer kickback at the summer output at one corner.

    kickback.py CORNER [--folder F] [--cells FILE]

Fails when the step at the sampling instant moves by more than 2 mV with
the previous data bit.
"""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import characterise, kickback, measure, spice  # noqa: E402

ROOT = spice.ROOT
STEP_LIMIT_MV = 2.0
CYCLES = 24                    # a state
SPAN = 15e-3                   # output half span about each state's threshold
DC_SPAN = 0.1
DC_STEP = 1e-3


def centres(runner, op, pins):
    """Input at which the odd summer's DC output crosses zero with the
    previous bit at one, and the summer's gain there. The zero state
    mirrors it."""
    ramp, state, _, _ = kickback.plan((0.0, 0.0), DC_SPAN, 3, characterise.KICK_HOLD)
    analysis = "\n".join([".control", f"dc vramp {-DC_SPAN:g} {DC_SPAN:g} {DC_STEP:g}",
                          "write kick_dc.raw v(s1p) v(s1n) v(ramp)", "rusage time", ".endc"])
    where, _, _ = runner.run("kick", "kick_dc", runner.kick_fields(op, pins, ramp, state, analysis))
    w = spice.read_raw(where / "kick_dc.raw")
    return kickback.centre(w["v(ramp)"], w["v(s1p)"] - w["v(s1n)"])


def judge(fig):
    step = fig["kick_prev_bit_step_mv"]
    return abs(step) <= STEP_LIMIT_MV, f"previous-bit step {step:.2f} mV against {STEP_LIMIT_MV:.0f} mV"


def run(corner, folder, cells):
    vdd = spice.corners()[corner]["vdd"]
    runner = characterise.Runner(spice.header(corner), cells, corner, folder, vdd)
    op = runner.operating_point(*characterise.boost_resets())
    pins = runner.clock_pins(op)
    aperture, _ = runner.aperture(op, pins, False)
    zero, gain = centres(runner, op, pins)
    cycles = runner.kick_cycles(op, pins, aperture, (zero, -zero), SPAN / gain, CYCLES)
    fig = kickback.review(cycles)
    fig["kick_gain"] = 1.0 + fig["kick_slope"]
    fig["kick_aperture_ps"] = 1e12 * aperture
    return fig


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(spice.corners()))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--cells", default=None, help="netlist to take the blocks from instead of spice/")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "review" / f"kick_{args.corner}")
    cells = Path(args.cells).read_text() if args.cells else spice.cells_text()
    fig = run(args.corner, folder, cells)
    for name, value in fig.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"kick_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    ok, text = judge(fig)
    print(f"kick {args.corner}: {'pass' if ok else 'FAIL'}: {text}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kickback.KickError, characterise.CharacteriseError, spice.SpiceError, measure.MeasureError,
            OSError, KeyError) as exc:
        print(f"kickback: {exc}", file=sys.stderr)
        sys.exit(1)
