#!/usr/bin/env python3
# ==============================================================================
# search_codes.py -- lane codes at the typical corner
# ==============================================================================
"""Find the lane's codes at tt and write codes/tt.toml.

Boosts, tap and error level come from transistor pulse responses through the
channel; the data interpolator code comes from the clock path's code-to-phase
curve and the slicer aperture, then is moved onto the eye centre that full
lane runs report. Until the logic trains the lane on the model, the lane
bench reads these codes.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from rajolo import bench, measure, pulse, spice  # noqa: E402
from rajolo.measure import STEP, UI  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "codes" / "tt.toml"
CORNER = "tt"
PULSE_START = 0.2e-9
BOOSTS = [(a, b) for a in range(8) for b in range(8) if abs(a - b) <= 1]
PHASE_CODES = range(0, 128, 16)
LANE_PASSES = 3
SEARCH_SEGMENTS = 2                # as the lane bench runs
WORKERS = 6                        # ngspice runs side by side, one thread each


def folder(name):
    path = ROOT / "build" / "codes" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def cells(standin):
    return "".join((ROOT / "spice" / ("standin" if b in standin else "") / f"{b}.sp").read_text()
                   for b in spice.BLOCKS)


def nodes_of(value, width):
    return " ".join("vdd" if b else "0" for b in bench.bits_of(value, width))


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------
def pulse_response(boost1, boost2, blocks, header):
    body = (ROOT / "spice" / "channel.sp").read_text() + (ROOT / "benches" / "pulse.cir").read_text()
    stop = PULSE_START + lane.channel_delay() + 2.0e-9
    body = body.replace("@TRANSMITTER@", bench.transmitter([1], PULSE_START, return_to_zero=True))
    body = body.replace("@BA@", nodes_of(boost1, 3)).replace("@BB@", nodes_of(boost2, 3))
    body = body.replace("@STOP@", f"{stop:.4e}")
    deck = spice.compose(body, CORNER, [], title="pulse", header_text=header, cells=blocks)
    where = folder(f"pulse_{boost1}{boost2}")
    spice.run(deck, where, "pulse")
    w = spice.read_raw(where / "pulse.raw")
    y = w["v(s0p)"] - w["v(s0n)"]
    return w["time"], y - y[0]


# ------------------------------------------------------------------------------
# Block characterisation
# ------------------------------------------------------------------------------
def tap_step(blocks, header):
    """h1 per tap code step, from the summer at DC with the tap fully on."""
    deck_body = """
vsup vdd 0 {vdd}
vip ip 0 0.5
vin in 0 0.5
vtp tp 0 {vdd}
vtn tn 0 0
xs0 ip in tp tn a0p a0n 0 0 0 0 0 0 vdd 0 dfe_summer
xs1 ip in tp tn a1p a1n vdd vdd vdd vdd vdd 0 vdd 0 dfe_summer
.op
.control
run
print v(a0p)-v(a0n) v(a1p)-v(a1n)
rusage time
.endc
"""
    deck = spice.compose(deck_body, CORNER, [], title="tap step", header_text=header, cells=blocks)
    where = folder("tap")
    spice.run(deck, where, "tap")
    text = (where / "tap.log").read_text()
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith("v(a")]
    if len(values) != 2:
        raise RuntimeError("tap step bench printed no levels")
    return abs(values[1] - values[0]) / 31


def clock_delays(blocks, header):
    """Delay from the bench I clock to the slicer clock pin, per code."""
    body = (ROOT / "spice" / "rx_lane.sp").read_text() + (ROOT / "benches" / "clock_phase.cir").read_text()
    body = body.replace("@CLOCKS@", bench.quadrature_clocks(0.7, lane.CLOCK_FIRST_RISE))

    def delay(code):
        text = body.replace("@CODE@", bench.static_code("c", code, 7, 0.7))
        deck = spice.compose(text, CORNER, [], title="clock phase", header_text=header, cells=blocks)
        fig = spice.run(deck, folder(f"phase{code}"), "phase")
        return (fig["tedge5_ps"] * 1e-12 - lane.CLOCK_FIRST_RISE) % bench.CYCLE

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(PHASE_CODES, pool.map(delay, PHASE_CODES)))


def code_for(delays, wanted):
    """Code whose delay is nearest to wanted modulo one UI, interpolating the
    measured delays on the unwrapped curve."""
    codes = sorted(delays)
    unwrapped = np.unwrap(np.array([delays[c] for c in codes]) / bench.CYCLE * 2 * np.pi)
    per_code = np.interp(np.arange(128), codes + [128],
                         list(unwrapped) + [unwrapped[0] + 2 * np.pi]) / (2 * np.pi) * bench.CYCLE
    error = (per_code - wanted + UI / 2) % UI - UI / 2
    return int(np.argmin(np.abs(error))), per_code


def error_level(probe, codes, target, vcm, steps=7):
    """Trim step count whose error threshold, seen at the summer output as in
    the lane, is nearest the median level of the sampled ones."""
    lo, hi = 0, 127
    for _ in range(steps):
        mid = (lo + hi) // 2
        level = probe.error_threshold(lane.trim_word(codes, "d0"),
                                      bench.sign_magnitude(mid), codes["tap"], vcm)
        if level is not None and level < target:
            lo = mid
        else:
            hi = mid
        if hi - lo <= 1:
            break
    return hi


# ------------------------------------------------------------------------------
# Codes file
# ------------------------------------------------------------------------------
def write_codes(codes, notes, path=OUT):
    lines = [
        "# Generated by scripts/search_codes.py (make codes) at the typical corner;",
        "# do not edit. The lane bench reads these codes until the logic trains",
        "# the lane on the model.",
    ]
    lines += [f"# {n}" for n in notes]
    for key in ("pi_data", "boost1", "boost2", "tap", "dlev"):
        lines.append(f"{key} = {int(codes[key])}")
    lines.append("")
    lines.append("[trim]")
    for s in lane.SLICERS:
        lines.append(f"{s} = {int(codes['trim'].get(s, 0))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--skip-loop", action="store_true", help="lane runs leave out the DFE loop bench")
    args = parser.parse_args()
    standin = [b for b in args.standin.split(",") if b]
    blocks = cells(standin)
    header = spice.header(CORNER)
    notes = []

    # summer tap and slicer trim steps
    h1_step = tap_step(blocks, header)
    probe = lane.Probe(header, blocks, CORNER, folder("probe"))
    t_ap = probe.aperture()
    trim_step = probe.threshold(64) / 64
    notes.append(f"tap step {h1_step * 1e3:.3f} mV, trim step {trim_step * 1e3:.3f} mV, "
                 f"aperture {t_ap * 1e12:.2f} ps")

    # boosts and sampling instant from the pulse responses
    def tap_of(h1):
        return h1_step * min(31, max(0, round(h1 / h1_step)))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        responses = list(pool.map(lambda pair: pulse_response(*pair, blocks, header), BOOSTS))
    best = None
    for (b1, b2), (t, y) in zip(BOOSTS, responses):
        instant, eye, (k, h, tap) = pulse.best_instant(t, y, tap_of)
        print(f"boost {b1} {b2}: eye {eye * 1e3:.1f} mVppd, h0 {h[k == 0][0] * 1e3:.1f} mV, "
              f"h1 {h[k == 1][0] * 1e3:.1f} mV", flush=True)
        if best is None or eye > best[0]:
            best = (eye, b1, b2, instant, k, h, tap)
    eye, b1, b2, instant, k, h, tap = best
    latency = instant - PULSE_START
    h0 = h[k == 0][0]
    notes.append(f"pulse: boosts {b1}/{b2}, estimated DFE eye {eye * 1e3:.1f} mVppd, "
                 f"h0 {h0 * 1e3:.1f} mV, h1 {h[k == 1][0] * 1e3:.1f} mV, latency {latency * 1e12:.1f} ps")

    # data interpolator code from the clock path delay
    delays = clock_delays(blocks, header)
    wanted = lane.TX_START + latency - t_ap
    pi_data, _ = code_for(delays, wanted)
    codes = {"pi_data": pi_data, "boost1": b1, "boost2": b2,
             "tap": round(tap / h1_step), "dlev": 0, "trim": {}}
    probe_e = lane.Probe(header, blocks, CORNER, folder("error"))
    codes["dlev"] = error_level(probe_e, codes, h0, 0.5)
    notes.append(f"pulse-based interpolator code {pi_data}")

    # move onto the eye centre the full lane reports
    out = Path(args.out)
    for n in range(LANE_PASSES):
        write_codes(codes, notes, out)
        command = [sys.executable, str(ROOT / "benches" / "lane.py"), "--corner", CORNER,
                   "--codes", str(out), "--folder", str(folder(f"lane{n}")),
                   "--segments", str(SEARCH_SEGMENTS), "--plot", str(folder(f"lane{n}") / "eye.png")]
        if standin:
            command += ["--standin", ",".join(standin)]
        if args.skip_loop:
            command.append("--skip-loop")
        run = subprocess.run(command, capture_output=True, text=True)
        fig = spice.figures(run.stdout)
        if "sch_phase_offset_signed_steps" not in fig:
            sys.stderr.write(run.stdout + run.stderr)
            raise RuntimeError("lane run gave no phase offset")
        move = round(fig["sch_phase_offset_signed_steps"])
        print(f"lane pass {n}: code {codes['pi_data']}, errors {fig.get('sch_prbs_errors')}, "
              f"eye {fig.get('sch_eye_mv')} mV, centre {fig['sch_phase_offset_signed_steps']:.2f} steps",
              flush=True)
        dlev = error_level(probe_e, codes, fig["sch_ones_median_mv"] * 1e-3,
                           fig["sch_ctle_common_mode_mv"] * 1e-3)
        if move == 0 and dlev == codes["dlev"]:
            break
        codes["pi_data"] = (codes["pi_data"] + move) % 128
        codes["dlev"] = dlev
    notes.append(f"lane-centred interpolator code {codes['pi_data']}")
    write_codes(codes, notes, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
