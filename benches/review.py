#!/usr/bin/env python3
# ==============================================================================
# review.py -- design-review benches R4, R5 and R8 at one corner
# ==============================================================================
"""Run one design-review bench at one corner and judge it.

    review.py r4 CORNER   interpolator with the logic's launch across the quadrant
                          boundaries and coarse carries, every period within
                          166.7 +- 2.6 ps, no missed or doubled edge, even-to-odd
                          spacing within 83.3 +- 2.5 ps
    review.py r4full CORNER
                          the same over every code both ways
    review.py r5 CORNER   live far end in cal, summer residual under 1 mV
    review.py r8 CORNER   DFE loop, at most 70 ps
    review.py r8w2 CORNER the same with doubled wires in the summer and slicers
"""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, clocks, measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD_PS = 2 * bench.UI * 1e12
PERIOD_TOLERANCE_PS = 2.6
SPACING_PS = clocks.SPACING * 1e12
SPACING_TOLERANCE_PS = clocks.SPACING_TOLERANCE * 1e12
RESIDUAL_LIMIT = 1e-3
LOOP_LIMIT_PS = 70.0
CAL_BITS = 160
CAL_SETTLE = 1.0e-9


class ReviewError(RuntimeError):
    """A review bench that could not be judged."""


def folder(name, corner):
    path = ROOT / "build" / "review" / f"{name}_{corner}"
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
# R4: interpolator sweep
# ------------------------------------------------------------------------------
def r4(corner, where=None):
    """Quadrant boundaries and coarse carries, in CI."""
    return sweep(corner, ["--short"], where or folder("r4", corner))


def r4_full(corner, where=None):
    """Every code both ways, by hand after a change to the clock path."""
    return sweep(corner, [], where or ROOT / "build" / "work" / "r4" / f"full_{corner}")


def sweep(corner, options, where):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "pi_sweep.py"), *options, corner, str(where)],
                         cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        sys.stderr.write(run.stderr)
        raise ReviewError(f"pi_sweep.py exited with {run.returncode}")
    return judge_r4(spice.figures(run.stdout))


R4_KEYS = ("pi_period_min_ps", "pi_period_max_ps", "pi_sn_period_min_ps", "pi_sn_period_max_ps",
           "pi_spacing_min_ps", "pi_spacing_max_ps", "pi_irregular_cycles", "pi_words")


def judge_r4(fig):
    """Both slicer clocks' periods, lost or extra edges and the spacing
    against R4's limits."""
    for key in R4_KEYS:
        if key not in fig:
            raise ReviewError(f"pi_sweep.py printed no {key}")
    low = PERIOD_PS - PERIOD_TOLERANCE_PS
    high = PERIOD_PS + PERIOD_TOLERANCE_PS
    shortest = min(fig["pi_period_min_ps"], fig["pi_sn_period_min_ps"])
    longest = max(fig["pi_period_max_ps"], fig["pi_sn_period_max_ps"])
    closest = SPACING_PS - SPACING_TOLERANCE_PS
    widest = SPACING_PS + SPACING_TOLERANCE_PS
    periods_ok = low <= shortest and longest <= high
    regular = fig["pi_irregular_cycles"] == 0
    spacing_ok = closest <= fig["pi_spacing_min_ps"] and fig["pi_spacing_max_ps"] <= widest
    return periods_ok and regular and spacing_ok, \
        f"periods {shortest:.2f} to {longest:.2f} ps against {low:.1f} to {high:.1f}, " \
        f"{fig['pi_irregular_cycles']:.0f} irregular cycles, " \
        f"spacing {fig['pi_spacing_min_ps']:.2f} to {fig['pi_spacing_max_ps']:.2f} ps " \
        f"against {closest:.1f} to {widest:.1f}"


# ------------------------------------------------------------------------------
# R5: calibration with a live far end
# ------------------------------------------------------------------------------
def residual(t, sp, sn, ck, vdd, t_ap, start):
    """Largest summer differential at the slicer's sampling instants after start."""
    instants = measure.crossings(t, ck, vdd / 2) + t_ap
    instants = instants[(instants > start) & (instants < t[-1])]
    if instants.size < 20:
        raise ReviewError("too few sampling instants")
    values = measure.sample(t, np.asarray(sp) - np.asarray(sn), instants)
    return float(np.max(np.abs(values))), instants.size


def r5(corner):
    body = (ROOT / "spice" / "rx_lane.sp").read_text() + (ROOT / "benches" / "cal_isolation.cir").read_text()
    pattern = bench.pattern(CAL_BITS)
    stop = 0.1e-9 + CAL_BITS * bench.UI
    body = body.replace("@TRANSMITTER@", bench.transmitter(pattern, 0.1e-9))
    body = body.replace("@STOP@", f"{stop:.4e}")
    deck = spice.compose(body, corner, spice.BLOCKS[:4] + ["clk_buf"], title="cal isolation")
    where = folder("r5", corner)
    spice.run(deck, where, "cal")
    w = spice.read_raw(where / "cal.raw")
    vdd = spice.corners()[corner]["vdd"]
    pads = measure.sample(w["time"], w["v(padp)"] - w["v(padn)"], np.linspace(CAL_SETTLE, w["time"][-1], 4001))
    worst, count = residual(w["time"], w["v(sp)"], w["v(sn)"], w["v(ck)"], vdd, 0.0, CAL_SETTLE)
    print(f"cal_pad_swing_mvppd = {1e3 * (pads.max() - pads.min()):.4g}")
    print(f"cal_residual_mv = {1e3 * worst:.4g}")
    print(f"cal_samples = {count}")
    return worst < RESIDUAL_LIMIT, f"residual {1e3 * worst:.3f} mV against {1e3 * RESIDUAL_LIMIT:.1f} mV"


# ------------------------------------------------------------------------------
# R8: DFE loop
# ------------------------------------------------------------------------------
def r8(corner, wscale_dfe=1):
    body = (ROOT / "benches" / "dfe_loop.cir").read_text()
    deck = spice.compose(body, corner, ["dfe_summer", "strongarm"], title="dfe loop", wscale_dfe=wscale_dfe)
    fig = spice.run(deck, folder("r8" if wscale_dfe == 1 else f"r8w{wscale_dfe}", corner), "loop")
    if "dfe_loop_ps" not in fig:
        raise ReviewError("dfe loop bench printed no dfe_loop_ps")
    print(f"dfe_loop_ps = {fig['dfe_loop_ps']:.4g}")
    return fig["dfe_loop_ps"] <= LOOP_LIMIT_PS, f"loop {fig['dfe_loop_ps']:.1f} ps against {LOOP_LIMIT_PS:.0f} ps"


BENCHES = {"r4": r4, "r4full": r4_full, "r5": r5, "r8": r8, "r8w2": lambda corner: r8(corner, 2)}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES or argv[2] not in spice.corners():
        print(__doc__, file=sys.stderr)
        return 2
    ok, text = BENCHES[argv[1]](argv[2])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{argv[1]}_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"{argv[1]} {argv[2]}: {'pass' if ok else 'FAIL'}: {text}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ReviewError, spice.SpiceError, measure.MeasureError) as exc:
        print(f"review: {exc}", file=sys.stderr)
        sys.exit(1)
