#!/usr/bin/env python3
# ==============================================================================
# dfe_char.py -- summer, slicer and DFE loop figures per corner
# ==============================================================================
"""Run the DFE-path benches and print their figures.

    dfe_char.py [--only GROUP ...] [CORNER ...]

GROUP is one of summer, slicer, trim, loop (all four when none is given) and
CORNER one of tt, ss, ff (all three when none is given). Runs go to
folders under build/work/dfe/.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rajolo import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
RUNS = spice.ROOT / "build" / "work" / "dfe"
GROUPS = ("summer", "slicer", "trim", "loop")
INPUT_CM = (0.45, 0.5, 0.58)
TRIM_CODES = (0, 1, -1, 2, -2, 3, -3, 4, -4, 8, -8, 16, -16, 32, -32, 48, -48,
              64, -64, 80, -80, 96, -96, 112, -112, 127, -127)
TRIM_CODES_CM = (0, 1, -1, 64, -64, 127, -127)
TRIM_FULL_SPAN = 0.45
TRIM_STEPS = 12


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(deck_name, corner, blocks, params="", tag=""):
    body = params + "\n" + (HERE / deck_name).read_text()
    stem = Path(deck_name).stem
    deck = spice.compose(body, corner, blocks, title=stem.replace("_", " "))
    return spice.run(deck, RUNS / f"{stem}{tag}_{corner}", stem)


def show(corner, label, figures, keys):
    text = "  ".join(f"{k} {figures[k]:.4g}" for k in keys if k in figures)
    print(f"{corner}  {label:<14s} {text}")


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------
def summer(corner):
    blocks = ["dfe_summer", "strongarm"]
    current = {}
    for cm in INPUT_CM:
        fig = run("summer_dc.cir", corner, blocks, f".param in_cm={cm}", f"_cm{cm}")
        show(corner, f"dc cm {cm}", fig,
             ("h1_full_mv", "h1_lsb0_mv", "h1_lsb_avg_mv", "h1_step_min_mv", "h1_step_max_mv",
              "cm_min", "cm_max", "idd_code0_ua", "idd_code31_ua", "idd_pd_ua"))
        current[cm] = max(fig["idd_code0_ua"], fig["idd_code31_ua"])
    vdd = spice.corners()[corner]["vdd"]
    print(f"{corner}  {'power':<14s} summer_power_mw {vdd * current[0.5] * 1e-3:.4g}  "
          f"summer_power_max_mw {vdd * max(current.values()) * 1e-3:.4g}")
    for code in (0, 31):
        fig = run("summer_ac.cir", corner, blocks, f".param in_cm=0.5 code={code}", f"_code{code}")
        show(corner, f"ac code {code}", fig,
             ("sum_gain_dc", "sum_gain_6g", "sum_f3db_ghz", "sum_cin_ff"))


# ------------------------------------------------------------------------------
# Slicer timing, power and decision memory
# ------------------------------------------------------------------------------
def slicer(corner):
    for cm in INPUT_CM:
        fig = run("slicer_timing.cir", corner, ["strongarm"], f".param in_cm={cm}", f"_cm{cm}")
        show(corner, f"timing cm {cm}", fig,
             ("sa_fb_rise_ps", "sa_fb_fall_ps", "sa_q_rise_ps", "sa_q_fall_ps", "sa_reset_ps",
              "sa_power_uw", "sa_clk_cap_ff", "sa_clk_power_uw"))
    fig = run("slicer_memory.cir", corner, ["strongarm"], ".param in_cm=0.5 span=0.02 steps=12")
    show(corner, "memory", fig, ("sa_thr_after_one_mv", "sa_thr_after_zero_mv", "sa_memory_mv"))


# ------------------------------------------------------------------------------
# Trim transfer
# ------------------------------------------------------------------------------
def threshold(corner, code, cm):
    """Bisect the threshold; the bracket starts narrow near zero and widens once if hit."""
    span = min(TRIM_FULL_SPAN, 0.01 + 0.004 * abs(code))
    for attempt in range(2):
        params = f".param trim_code={code} in_cm={cm} span={span} steps={TRIM_STEPS}"
        fig = run("slicer_trim.cir", corner, ["strongarm"], params, f"_cm{cm}")
        thr = fig["trim_thr_mv"]
        if abs(thr) < 1e3 * span - fig["trim_res_mv"] or span >= TRIM_FULL_SPAN:
            return thr
        span = TRIM_FULL_SPAN
    return thr


def trim(corner):
    for cm in INPUT_CM:
        codes = TRIM_CODES if cm == 0.5 else TRIM_CODES_CM
        thr = {code: threshold(corner, code, cm) for code in codes}
        ordered = sorted(thr)
        monotonic = all(thr[a] < thr[b] for a, b in zip(ordered, ordered[1:]))
        lsb = (thr[1] - thr[-1]) / 2
        print(f"{corner}  trim cm {cm:<6} lsb_zero_mv {lsb:.3f}  range_pos_mv {thr[127]:.1f}  "
              f"range_neg_mv {thr[-127]:.1f}  monotonic {int(monotonic)}")
        print(f"{corner}  {'':14s} " + "  ".join(f"{code}:{thr[code]:.2f}" for code in ordered))


# ------------------------------------------------------------------------------
# DFE loop
# ------------------------------------------------------------------------------
def loop(corner):
    body = (spice.ROOT / "benches" / "dfe_loop.cir").read_text()
    deck = spice.compose(body, corner, ["dfe_summer", "strongarm"], title="dfe loop")
    fig = spice.run(deck, RUNS / f"loop_{corner}", "loop")
    show(corner, "loop", fig, ("dfe_loop_ps", "fb_delay_ps", "tap_settle_ps", "tap_step_mv"))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--only", action="append", choices=GROUPS)
    args = parser.parse_args(argv)
    known = spice.corners()
    for corner in args.corners:
        if corner not in known:
            parser.error(f"no corner named {corner}")
    steps = {"summer": summer, "slicer": slicer, "trim": trim, "loop": loop}
    for group in args.only or GROUPS:
        for corner in args.corners:
            steps[group](corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except spice.SpiceError as exc:
        print(f"dfe_char: {exc}", file=sys.stderr)
        sys.exit(1)
