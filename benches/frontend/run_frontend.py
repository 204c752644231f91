# ==============================================================================
# run_frontend.py -- front-end testbenches at tt, ss and ff
# ==============================================================================
"""Run the rx_term and ctle_stage testbenches and tabulate the results.

Usage: build/venv/bin/python benches/frontend/run_frontend.py [corner ...]
"""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rajolo import spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
WORK = ROOT / "build" / "work" / "frontend"
BLOCKS = ["rx_term", "ctle_stage"]
CORNERS = ["tt", "ss", "ff"]
NYQUIST = 6e9


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_bench(name, corner):
    folder = WORK / corner
    body = (BENCHES / f"{name}.sp").read_text()
    deck = spice.compose(body, corner, BLOCKS, title=name)
    return spice.run(deck, folder, name), folder


def response_figures(freq, h):
    """DC gain, gain at 6 GHz, peaking, peak frequency and -3 dB bandwidth."""
    mag = np.abs(h)
    dc = mag[0]
    nyq = np.interp(NYQUIST, freq, mag)
    peak = int(np.argmax(mag))

    # The bandwidth is where the gain first falls below DC/sqrt(2) above the peak.
    below = np.nonzero(mag[peak:] < dc / np.sqrt(2))[0]
    if len(below):
        k = peak + below[0]
        bandwidth = np.exp(np.interp(np.log(dc / np.sqrt(2)),
                                     np.log(mag[[k, k - 1]]), np.log(freq[[k, k - 1]])))
    else:
        bandwidth = float("nan")
    return {
        "dc": dc,
        "g6": nyq,
        "peaking_db": 20 * np.log10(nyq / dc),
        "f_peak_ghz": freq[peak] / 1e9,
        "bw_ghz": bandwidth / 1e9,
    }


def ac_response(corner):
    figures, folder = run_bench("ac_response", corner)
    raw = spice.read_raw(folder / "ac_response.raw")
    freq = np.real(raw["frequency"])
    codes = []
    for code in range(8):
        one = raw[f"h1_{code}"]
        two = raw[f"h2_{code}"]
        codes.append({
            "code": code,
            "stage1": response_figures(freq, one),
            "cascade": response_figures(freq, two),
            "stage2_g6": float(np.interp(NYQUIST, freq, np.abs(two / one))),
        })
    return {"codes": codes, "cm_out1": figures["cm_out1"],
            "cm_out2": figures["cm_out2"], "vct": figures["cm_vct"]}


def cal_isolation(corner):
    figures, _ = run_bench("cal_isolation", corner)
    return {
        "pad_mvppd": 1e3 * (figures["pad_max"] - figures["pad_min"]),
        "resid_peak_mv": 1e3 * figures["resid_peak"],
        "resid_mean_mv": 1e3 * figures["resid_mean"],
        "resid_dc_mv": 1e3 * figures["resid_dc"],
        "normal_mvppd": 1e3 * (figures["normal_max"] - figures["normal_min"]),
    }


def supply_current(corner):
    figures, _ = run_bench("supply_current", corner)
    vdd = spice.corners()[corner]["vdd"]
    return {
        "vdd": vdd,
        "i_stage1_ma": 1e3 * figures["i_stage1"],
        "i_stage2_ma": 1e3 * figures["i_stage2"],
        "p_stage1_mw": 1e3 * figures["i_stage1"] * vdd,
        "p_stage2_mw": 1e3 * figures["i_stage2"] * vdd,
        "i_pd1_ua": 1e6 * figures["i_pd1"],
        "i_pd2_ua": 1e6 * figures["i_pd2"],
        "i_term_ua": 1e6 * figures["i_term"],
        "vct": figures["vct_dc"],
        "cm_out1": figures["cm_out1"],
        "cm_out2": figures["cm_out2"],
        "pd_out1": figures["pd_out1"],
        "pd_out2": figures["pd_out2"],
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def ac_table(corner, ac):
    lines = [f"AC response at {corner} (gain from the rx_term pads)", "",
             "| code | DC 1 | 6 GHz 1 | peak 1 (dB) | fpk 1 (GHz) | f-3dB 1 (GHz) "
             "| DC 1+2 | 6 GHz 1+2 | peak 1+2 (dB) | fpk 1+2 (GHz) | f-3dB 1+2 (GHz) "
             "| 6 GHz 2 |",
             "|---" * 12 + "|"]
    for row in ac["codes"]:
        one, two = row["stage1"], row["cascade"]
        lines.append(
            f"| {row['code']} | {one['dc']:.3f} | {one['g6']:.3f} | {one['peaking_db']:.2f} "
            f"| {one['f_peak_ghz']:.1f} | {one['bw_ghz']:.1f} | {two['dc']:.3f} | {two['g6']:.3f} "
            f"| {two['peaking_db']:.2f} | {two['f_peak_ghz']:.1f} | {two['bw_ghz']:.1f} "
            f"| {row['stage2_g6']:.3f} |")
    return lines


def summary_table(results):
    keys = [
        ("vct (V)", lambda r: f"{r['supply']['vct']:.3f}"),
        ("output CM stage 1 (V)", lambda r: f"{r['supply']['cm_out1']:.3f}"),
        ("output CM stage 2 (V)", lambda r: f"{r['supply']['cm_out2']:.3f}"),
        ("current stage 1 (mA)", lambda r: f"{r['supply']['i_stage1_ma']:.3f}"),
        ("current stage 2 (mA)", lambda r: f"{r['supply']['i_stage2_ma']:.3f}"),
        ("power stage 1 (mW)", lambda r: f"{r['supply']['p_stage1_mw']:.3f}"),
        ("power stage 2 (mW)", lambda r: f"{r['supply']['p_stage2_mw']:.3f}"),
        ("termination current (uA)", lambda r: f"{r['supply']['i_term_ua']:.1f}"),
        ("pd current stage 1 (uA)", lambda r: f"{r['supply']['i_pd1_ua']:.4f}"),
        ("pd current stage 2 (uA)", lambda r: f"{r['supply']['i_pd2_ua']:.4f}"),
        ("pd output stage 1 (V)", lambda r: f"{r['supply']['pd_out1']:.3f}"),
        ("pad signal, cal test (mVppd)", lambda r: f"{r['cal']['pad_mvppd']:.0f}"),
        ("cal residual peak (mV)", lambda r: f"{r['cal']['resid_peak_mv']:.2e}"),
        ("cal residual mean abs (mV)", lambda r: f"{r['cal']['resid_mean_mv']:.2e}"),
        ("cal residual mean (mV)", lambda r: f"{r['cal']['resid_dc_mv']:.2e}"),
        ("cal = 0 output (mVppd)", lambda r: f"{r['cal']['normal_mvppd']:.0f}"),
    ]
    names = list(results)
    lines = ["Summary", "", "| figure | " + " | ".join(names) + " |",
             "|---" * (len(names) + 1) + "|"]
    for label, get in keys:
        lines.append(f"| {label} | " + " | ".join(get(results[c]) for c in names) + " |")
    return lines


def main(corners):
    results = {}
    for corner in corners:
        results[corner] = {
            "ac": ac_response(corner),
            "cal": cal_isolation(corner),
            "supply": supply_current(corner),
        }
    lines = []
    for corner in corners:
        lines += ac_table(corner, results[corner]["ac"]) + [""]
    lines += summary_table(results)
    text = "\n".join(lines) + "\n"
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "results.md").write_text(text)
    (WORK / "results.json").write_text(json.dumps(results, indent=1, default=float))
    print(text)


if __name__ == "__main__":
    main(sys.argv[1:] or CORNERS)
