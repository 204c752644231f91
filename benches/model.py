#!/usr/bin/env python3
# ==============================================================================
# model.py -- timing loop and tolerance figures from the lane model
# ==============================================================================
"""Model bench.

Characterises the blocks at the corner, trains the model through rx_logic
and prints the model figures. Inside `signoff run` the corner header, the
block netlists and the run folder come from $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR. By hand:
model.py --corner tt [--params FILE --wake FILE] [--folder F] [--binary B].
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import special

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import characterise, loop, measure, spice  # noqa: E402

ROOT = spice.ROOT
BINARY = ROOT / "build" / "model" / "Vmodel_top"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SEED = 1
BIT_RATE = 12e9
UI = 1 / BIT_RATE
WORD = 16 * UI                       # one clk_logic cycle
TRAIN_WORDS = 300000                 # training time-out of every run
TONES_HZ = (4.73e3, 10.2e3, 22.0e3, 47.3e3, 102e3, 220e3, 473e3)
JTRAN_UI = 0.1
SETTLE_WORDS = 100000                # four slow time constants of the loop
MEASURE_PERIODS = 4
MEASURE_WORDS = 100000
TRACE_POINTS = 20000
JTOL_UI = 0.2
JTOL_HZ = 473e3
JTOL_WORDS = 40000
JTOL_BER_LOG10 = -12.0
JTOL_RESOLUTION_UI = 0.01
JTOL_CEILING_UI = 1.6                # JTOL_UI doubled three times
JTOL_PROBES = 12                     # most runs of one margin search
RJ_PS = 1.0
PAD_NOISE_MV = 2.0
BER_FLOOR = -99.0
PPM = (300, -300)
PPM_WORDS = 20000
SCURVE_STEPS = (1, 2, 4, 8)
SCURVE_TOLERANCE = 0.10
AFTER_WORDS = 2048
WAKE_LIMIT = 512                     # word clocks of the idle_wake row
WAKE_WINDOW = 4096                   # clean word clocks that make a wake error-free
WAKE_IDLE = 750                      # word clocks of idle, 1 us
WAKE_MISSION = 1024                  # word clocks in mission ahead of the idle request
WAKE_PPM = 300
WAKE_COLUMNS = ("clock", "idle_request", "state", "status", "prbs_locked", "prbs_word_errors",
                "model_errors", "pi_d", "blend")
RX_PKG = ROOT / "rtl" / "rx_pkg.sv"
TRACE_COLUMNS = ("word", "time_s", "state", "status", "pi_d", "pi_x", "tap",
                 "d0", "d1", "e0", "e1", "x0", "x1", "tau_ui", "phase_ui")


class ModelError(RuntimeError):
    """A model run or a measurement that cannot give its figure."""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def _series(t, y, least=8):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < least:
        raise ModelError("a fit needs two equal one-dimensional series of at least 8 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ModelError("series holds a non-finite value")
    return t, y


def sine_fit(t, y, f):
    """Phasor of the tone f in y: y ~ |A| sin(2 pi f t + arg A) + c + d t.

    The constant and the slope take up the loop's offset and any slow drift.
    """
    t, y = _series(t, y)
    if not f > 0:
        raise ModelError("tone frequency must be positive")
    if (t[-1] - t[0]) * f < 1.0:
        raise ModelError("a sine fit needs at least one period")
    w = 2 * math.pi * f
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t), t - t.mean()])
    c, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return complex(c[0], c[1])


def transfer(t, x, y, f):
    """Transfer from x to y at the tone f, as a complex ratio."""
    a_in = sine_fit(t, x, f)
    if abs(a_in) == 0:
        raise ModelError("no input tone")
    return sine_fit(t, y, f) / a_in


def db(x):
    x = np.abs(np.asarray(x, dtype=complex))
    if np.any(x <= 0):
        raise ModelError("no dB of zero")
    return 20 * np.log10(x)


def worst_error_db(measured_db, reference_db):
    """Largest distance between two transfer curves, in dB."""
    m = np.asarray(measured_db, dtype=float)
    r = np.asarray(reference_db, dtype=float)
    if m.size == 0 or m.shape != r.shape:
        raise ModelError("transfer curves of unequal length")
    return float(np.max(np.abs(m - r)))


def peaking_db(gains_db):
    """Highest jitter transfer gain over the tones (dB)."""
    g = np.asarray(gains_db, dtype=float)
    if g.size == 0:
        raise ModelError("no tones")
    return float(np.max(g))


def jitter_figures(tie_ui, f, bit_rate=BIT_RATE):
    """TIE, FJ and CCJ of a sinusoidal jitter tone.

    With tau(t) = (1/(2 pi R_d)) (dF_PJ/F_JR) sin(2 pi F_JR t), the peak time
    interval error is TIE = dF_PJ / (2 pi F_JR) in UI, the frequency jitter
    FJ = dF_PJ and the cycle-to-cycle jitter CCJ = 2 pi F_JR dF_PJ. FJ is
    returned as a fraction of R_d and CCJ as a fraction of R_d^2.
    """
    if not (tie_ui > 0 and f > 0 and bit_rate > 0):
        raise ModelError("TIE, rate and bit rate must be positive")
    peak_deviation = 2 * math.pi * f * tie_ui
    return {
        "tie_ui": tie_ui,
        "tie_ps": tie_ui / bit_rate * 1e12,
        "fj_ppm": peak_deviation / bit_rate * 1e6,
        "ccj_per_rd2": 2 * math.pi * f * peak_deviation / bit_rate**2,
    }


def scurve_slopes(points, steps=SCURVE_STEPS):
    """Detector slope (votes a transition a step) at each static offset s:
    (mean(-s) - mean(+s)) / 2s, from {offset: (votes, transitions)} around
    the zero at offset 0."""
    means = {}
    for offset, (votes, transitions) in points.items():
        if transitions <= 0:
            raise ModelError(f"no transitions at offset {offset}")
        means[offset] = votes / transitions
    slopes = {}
    for s in steps:
        if s not in means or -s not in means:
            raise ModelError(f"S-curve point at +-{s} steps missing")
        slopes[s] = (means[-s] - means[s]) / (2 * s)
    return slopes


def _margins(margin_mv, sigma_mv):
    m = np.asarray(margin_mv, dtype=float)
    s = np.asarray(sigma_mv, dtype=float)
    if m.size == 0 or m.shape != s.shape:
        raise ModelError("margins and sigmas of unequal length")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(s))) or np.any(s <= 0):
        raise ModelError("margins must be finite and sigmas positive")
    return m, s


def ber_log10(margin_mv, sigma_mv):
    """log10 of the mean over bits of Q(margin/sigma), without a floor.

    Each bit carries its noise-free margin at the sampling instant the loop
    gave it and the rms of the voltage noise there, so the mean integrates
    the timing error and the noise over the run.
    """
    m, s = _margins(margin_mv, sigma_mv)
    log_q = special.log_ndtr(-m / s)
    top = float(np.max(log_q))
    log_mean = top + math.log(float(np.mean(np.exp(log_q - top))))
    return log_mean / math.log(10)


def ber_estimate(margin_mv, sigma_mv, floor=BER_FLOOR):
    """The estimate of ber_log10, floored for printing."""
    return max(floor, ber_log10(margin_mv, sigma_mv))


def q_worst(margin_mv, sigma_mv):
    """Smallest margin over sigma of any bit."""
    m, s = _margins(margin_mv, sigma_mv)
    return float(np.min(m / s))


def read_margins(path, least=1000):
    """margin_mv sigma_mv rows of a jtol run."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < least:
        raise ModelError(f"{path}: not a margins file of at least {least} bits")
    _margins(data[:, 0], data[:, 1])
    return data[:, 0], data[:, 1]


def tolerance_met(log10_ber, errors, limit=JTOL_BER_LOG10):
    """A run passes with its unfloored estimate at or below the limit and no
    decision error or slip, since one error in a run's bits already puts the
    ratio far above the limit."""
    if not math.isfinite(log10_ber):
        raise ModelError("BER estimate is not finite")
    return log10_ber <= limit and errors == 0


def bisect_margin(passes, start=JTOL_UI, ceiling=JTOL_CEILING_UI, resolution=JTOL_RESOLUTION_UI,
                  probes=JTOL_PROBES):
    """Largest sinusoidal jitter amplitude (UI) that passes(amplitude) accepts.

    The search starts at `start`. If that passes, the amplitude is doubled
    until a run fails or the ceiling passes, and the bracket is then halved
    until it is no wider than the resolution. If `start` fails, the bracket
    is 0 to `start` and 0 is taken to pass without a run. The margin is the
    largest passing amplitude found, so it lies within one resolution below
    the crossing. It is a floor when the ceiling passes. The estimate is
    assumed to rise with the amplitude, so the search finds one crossing.
    """
    if not (0 < resolution < start <= ceiling and probes >= 1):
        raise ModelError("margin search needs 0 < resolution < start <= ceiling")
    runs = []

    def probe(amplitude):
        if len(runs) >= probes:
            raise ModelError(f"margin search took more than {probes} runs")
        verdict = bool(passes(amplitude))
        runs.append((amplitude, verdict))
        return verdict

    # bracket
    below_start = not probe(start)
    at_ceiling = False
    if below_start:
        low, high = 0.0, start
    else:
        low, high = start, None
        while high is None:
            amplitude = min(2 * low, ceiling)
            if not probe(amplitude):
                high = amplitude
            elif amplitude >= ceiling:
                low, at_ceiling = amplitude, True
                break
            else:
                low = amplitude

    # halve
    if not at_ceiling:
        while high - low > resolution * (1 + 1e-9):
            middle = 0.5 * (low + high)
            if probe(middle):
                low = middle
            else:
                high = middle

    return {"margin_ui": low, "fail_ui": high, "below_start": below_start,
            "at_ceiling": at_ceiling, "runs": runs}


def margin_figures(search, resolution=JTOL_RESOLUTION_UI, ceiling=JTOL_CEILING_UI, start=JTOL_UI):
    """Figures of a margin search and the note that goes with them. The
    run count leaves out the start, which is the tolerance run itself."""
    fig = {
        "model_jtol_margin_ui": search["margin_ui"],
        "model_jtol_margin_runs": len(search["runs"]) - 1,
        "model_jtol_margin_resolution_ui": resolution,
        "model_jtol_margin_ceiling_ui": ceiling,
        "model_jtol_margin_at_ceiling": int(search["at_ceiling"]),
        "model_jtol_margin_below_start": int(search["below_start"]),
    }
    if search["at_ceiling"]:
        note = (f"model: the tolerance margin is a floor, because the estimate stays at or "
                f"below 1e-12 up to the search's ceiling of {ceiling:g} UI")
    else:
        fig["model_jtol_margin_fail_ui"] = search["fail_ui"]
        note = (f"model: tolerance margin {search['margin_ui']:.4f} UI, "
                f"first failing amplitude {search['fail_ui']:.4f} UI")
        if search["below_start"]:
            note += f", below the start of {start:g} UI"
    return fig, note


def tracking_peak(tau_ui, phase_ui):
    """Largest distance of the data clock from the input jitter, about its mean (UI)."""
    tau = np.asarray(tau_ui, dtype=float)
    phase = np.asarray(phase_ui, dtype=float)
    if tau.size == 0 or tau.shape != phase.shape:
        raise ModelError("tracking error needs equal series")
    error = phase - tau
    return float(np.max(np.abs(error - error.mean())))


def logic_codes(path=RX_PKG):
    """State and status codes of the sequencer, by name."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"{path}: {exc}") from exc
    states = {n: int(v) for n, v in re.findall(r"STATE_(\w+)\s*=\s*4'd(\d+)", text)}
    statuses = {n: int(v) for n, v in re.findall(r"STATUS_(\w+)\s*=\s*4'd(\d+)\s*;", text)}
    for table, names in ((states, ("WAKE", "MISSION", "IDLE")), (statuses, ("TRAINED",))):
        missing = [n for n in names if n not in table]
        if missing:
            raise ModelError(f"{path}: no code for {', '.join(missing)}")
    return states, statuses


def read_wake_trace(path):
    """Columns of a wake trace by name; one row a word clock, numbered from 0."""
    data = load_trace(path, len(WAKE_COLUMNS), 2, "a wake trace")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: wake trace holds a non-finite value")
    whole = data[:, :-1]
    if np.any(whole != np.rint(whole)):
        raise ModelError(f"{path}: a wake trace count is not a whole number")
    trace = {name: data[:, i] for i, name in enumerate(WAKE_COLUMNS)}
    if np.any(trace["clock"] != np.arange(data.shape[0])):
        raise ModelError(f"{path}: wake trace rows are not one a word clock")
    return trace


def wake_measure(trace, codes, window=WAKE_WINDOW, limit=WAKE_LIMIT):
    """Word clocks from the wake request to the first word of a run of
    window clean word clocks, and to the sequencer's return to mission.

    The request is the first word clock with idle_request low after idle.
    A word clock is clean when the PRBS checker is locked and counts no
    error in it, the model's own check finds no decision error or slip,
    and the sequencer is in wake or mission with the trained status. A wake
    that never becomes clean, or never returns to mission, is given the
    count of word clocks traced after the request, at least limit + window.
    """
    states, statuses = codes
    request = np.asarray(trace["idle_request"])
    if np.any((request != 0) & (request != 1)):
        raise ModelError("idle_request is not a bit")
    if request[0] != 1:
        raise ModelError("the wake trace does not start in idle")
    low = np.nonzero(request == 0)[0]
    if low.size == 0:
        raise ModelError("the wake trace holds no wake request")
    release = int(low[0])
    if np.any(request[release:] != 0):
        raise ModelError("idle was requested again after the wake request")
    after = request.size - release
    if after < limit + window:
        raise ModelError(f"{after} word clocks traced after the wake request, "
                         f"{limit + window} needed to judge a window of {window}")

    state = np.asarray(trace["state"])[release:]
    clean = ((np.asarray(trace["prbs_locked"])[release:] == 1)
             & (np.asarray(trace["prbs_word_errors"])[release:] == 0)
             & (np.asarray(trace["model_errors"])[release:] == 0)
             & ((state == states["WAKE"]) | (state == states["MISSION"]))
             & (np.asarray(trace["status"])[release:] == statuses["TRAINED"]))
    words, found = after, False
    run = 0
    for i, ok in enumerate(clean):
        run = run + 1 if ok else 0
        if run == window:
            words, found = i - window + 1, True
            break
    idle = np.nonzero(np.asarray(trace["state"])[:release] == states["IDLE"])[0]
    if idle.size == 0:
        raise ModelError("the wake trace holds no idle word clock")
    pi_d = np.unwrap(np.asarray(trace["pi_d"]), period=128)
    mission = np.nonzero(state == states["MISSION"])[0]
    lock_found = mission.size > 0
    return {"words": int(words), "found": found, "lock_words": int(mission[0]) if lock_found else after,
            "lock_found": lock_found, "release": release, "window": window,
            "idle_words": int(idle.size), "idle_drift": float(pi_d[idle[-1]] - pi_d[idle[0]])}


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def parse_figures(text):
    """name = number lines of a model run."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip().startswith("model_"):
            continue
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError as exc:
            raise ModelError(f"unparsed figure line: {line}") from exc
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        found[name] = value
    return found


def run_model(params, folder, name, mode, extra=(), binary=BINARY):
    """One run of the model binary; its figures, or a failure."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is not built (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = [str(binary), f"+params={params}", f"+mode={mode}", f"+seed={SEED}",
            f"+max_words={TRAIN_WORDS}", *extra]
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(args, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0:
        tail = " ".join(line.strip() for line in text.splitlines()[-3:])
        raise ModelError(f"model run {name} exited with {code}: {tail}")
    fig = parse_figures(text)
    if "model_words" not in fig:
        raise ModelError(f"model run {name} did not finish")
    return fig


def load_trace(path, columns, least_rows, what):
    """Rows of a trace file with the given number of columns and at least least_rows rows."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: {exc}") from exc
    if data.shape[0] < least_rows or data.shape[1] != columns:
        raise ModelError(f"{path}: trace of {data.shape} is not {what}")
    return data


def read_trace(path):
    """Trace columns by name."""
    data = load_trace(path, len(TRACE_COLUMNS), 8, "a model trace")
    return {name: data[:, i] for i, name in enumerate(TRACE_COLUMNS)}


def read_scurve(path):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: {exc}") from exc
    if data.shape[1] != 4:
        raise ModelError(f"{path}: not an S-curve")
    return data


def tone_name(f):
    khz = f / 1e3
    text = f"{khz:.3g}".replace(".", "p")
    return f"model_tone_{text}k"


def tone_plan(f):
    """Words to measure a tone over and the trace stride."""
    words = max(MEASURE_WORDS, int(math.ceil(MEASURE_PERIODS / (f * WORD))))
    return words, max(1, words // TRACE_POINTS)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot_transfer(tones, measured, reference, codes, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.logspace(np.log10(tones[0] / 2), np.log10(tones[-1] * 2), 200)
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    ax.semilogx(grid, db(loop.closed_loop(grid)), color="k", lw=1, label="H(j2piF), analog")
    ax.semilogx(tones, measured, "o", color="tab:blue", label="model, data clock instant, 0.1 UI tones")
    ax.semilogx(tones, codes, "s", color="tab:gray", ms=3, label="model, pi_d code in nominal steps")
    ax.semilogx(tones, reference, "x", color="k", ms=5)
    ax.set_xlabel("jitter frequency (Hz)")
    ax.set_ylabel("jitter transfer (dB)")
    ax.set_title(f"Jitter transfer, model at {corner}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_training(trace, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words = trace["word"]
    fig, (codes, trims) = plt.subplots(2, 1, figsize=(6.5, 4.6), dpi=90, sharex=True)
    codes.plot(words, np.unwrap(trace["pi_d"], period=128), lw=0.8, label="pi_d (unwrapped)")
    codes.plot(words, np.mod(trace["pi_x"] - trace["pi_d"], 128), lw=0.5, label="pi_x - pi_d")
    codes.plot(words, trace["tap"], lw=1.0, label="tap")
    codes.step(words, 4 * trace["state"], lw=0.8, color="k", label="state x 4")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, ncol=4)
    codes.set_title(f"Training on the model at {corner}", fontsize=9)
    for name in ("d0", "d1", "e0", "e1", "x0", "x1"):
        trims.plot(words, trace[name], lw=0.8, label=name)
    trims.set_xlabel("word clock (clk_logic cycles)")
    trims.set_ylabel("trim code")
    trims.legend(fontsize=7, ncol=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Bench steps
# ------------------------------------------------------------------------------
def train_step(params, folder, corner, fig, binary=BINARY):
    out = folder / "train.txt"
    got = run_model(params, folder, "train", "train",
                    [f"+out={out}", "+trace_every=16", f"+after_words={AFTER_WORDS}"], binary)
    if got.get("model_train_status") != 1:
        raise ModelError("training did not reach mission")
    for key in ("model_train_words", "model_train_pi_d", "model_train_separation", "model_train_tap",
                "model_train_trim_d0", "model_train_trim_d1", "model_train_trim_e0", "model_train_trim_e1",
                "model_train_trim_x0", "model_train_trim_x1", "model_train_errors", "model_train_bits",
                "model_train_h1_tap_mv", "model_train_h1_channel_even_mv", "model_train_h1_channel_odd_mv"):
        fig[key] = got[key]
    fig["model_h1_residual_mv"] = got["model_train_h1_residual_mv"]
    for key, value in got.items():
        if key.startswith(("model_summer", "model_tap", "model_front", "model_trim", "model_pi_",
                           "model_offset", "model_h0")):
            fig[key] = value
    plot_training(read_trace(out), corner, folder / "training.png")


def scurve_step(params, folder, fig, binary=BINARY):
    out = folder / "scurve.txt"
    got = run_model(params, folder, "scurve", "scurve", [f"+out={out}"], binary)
    data = read_scurve(out)
    centre = int(got["model_scurve_centre_steps"])
    tail = data[-(2 * len(SCURVE_STEPS) + 1):]
    points = {int(row[0]) - centre: (row[1], row[2]) for row in tail}
    slopes = scurve_slopes(points)
    words = float(np.sum(tail[:, 3]))
    transitions = float(np.sum(tail[:, 2]))
    per_word = 2 * transitions / words          # words of the model are 8 bits
    ak = loop.design()["ak"]
    fig["model_scurve_ak_design"] = ak
    fig["model_scurve_transitions_per_word"] = per_word
    worst = 0.0
    for s, slope in slopes.items():
        ratio = slope * per_word / ak
        fig[f"model_scurve_{s}_ratio"] = ratio
        worst = max(worst, abs(ratio - 1))
    fig["model_scurve_error_pct"] = 100 * worst
    fig["model_scurve_zero_steps"] = got["model_scurve_zero_steps"]


def jtran_step(params, folder, corner, fig, binary=BINARY):
    measured, reference, codes = [], [], []
    for f in TONES_HZ:
        words, stride = tone_plan(f)
        name = tone_name(f)
        out = folder / f"jtran_{name}.txt"
        run_model(params, folder, f"jtran_{name}", "jtran",
                  [f"+sj_hz={f}", f"+sj_ui={JTRAN_UI}", f"+settle_words={SETTLE_WORDS}",
                   f"+measure_words={words}", f"+trace_every={stride}", f"+out={out}"], binary)
        trace = read_trace(out)
        h = transfer(trace["time_s"], trace["tau_ui"], trace["phase_ui"], f)
        tie = abs(sine_fit(trace["time_s"], trace["tau_ui"], f))
        gain = float(db(h))
        ideal = float(db(loop.closed_loop(f)))
        # the loop's own codes in nominal steps, without the interpolator's INL
        code_phase = np.unwrap(trace["pi_d"], period=128) / (loop.STEPS_PER_UI)
        code_gain = float(db(transfer(trace["time_s"], trace["tau_ui"], code_phase, f)))
        measured.append(gain)
        reference.append(ideal)
        codes.append(code_gain)
        fig[f"{name}_hz"] = f
        fig[f"{name}_gain_db"] = gain
        fig[f"{name}_code_gain_db"] = code_gain
        fig[f"{name}_h_db"] = ideal
        for key, value in jitter_figures(tie, f).items():
            fig[f"{name}_{key}"] = value
    fig["model_jtran_error_db"] = worst_error_db(measured, reference)
    fig["model_jtran_peaking_db"] = peaking_db(measured)
    fig["model_jtran_code_error_db"] = worst_error_db(codes, reference)
    fig["model_jtran_code_peaking_db"] = peaking_db(codes)
    fig["model_jtran_tones"] = len(TONES_HZ)
    plot_transfer(np.array(TONES_HZ), measured, reference, codes, corner, folder / "jitter_transfer.png")


def jtol_probe(params, folder, amplitude, binary=BINARY, settle=SETTLE_WORDS, measure=JTOL_WORDS):
    """One tolerance run at the tone without a trace: unfloored estimate,
    worst Q and errors."""
    name = f"jtol_{amplitude:.5f}".replace(".", "p")
    margins = folder / f"{name}_margins.txt"
    got = run_model(params, folder, name, "jtol",
                    [f"+sj_hz={JTOL_HZ}", f"+sj_ui={amplitude:.6g}", f"+settle_words={settle}",
                     f"+measure_words={measure}", f"+rj_ps={RJ_PS}",
                     f"+pad_noise_mv={PAD_NOISE_MV}", f"+margins={margins}"], binary)
    margin, sigma = read_margins(margins)
    return ber_log10(margin, sigma), q_worst(margin, sigma), int(got["model_jtol_errors"])


def jtol_step(params, folder, fig, binary=BINARY):
    out = folder / "jtol.txt"
    margins = folder / "margins.txt"
    got = run_model(params, folder, "jtol", "jtol",
                    [f"+sj_hz={JTOL_HZ}", f"+sj_ui={JTOL_UI}", f"+settle_words={SETTLE_WORDS}",
                     f"+measure_words={JTOL_WORDS}", "+trace_every=1", f"+rj_ps={RJ_PS}",
                     f"+pad_noise_mv={PAD_NOISE_MV}", f"+out={out}", f"+margins={margins}"], binary)
    margin, sigma = read_margins(margins)
    trace = read_trace(out)
    errors = int(got["model_jtol_errors"])
    log10_ber = ber_log10(margin, sigma)
    fig["model_jtol_ber_log10"] = max(BER_FLOOR, log10_ber)
    fig["model_jtol_q_worst"] = q_worst(margin, sigma)
    fig["model_jtol_bits"] = int(margin.size)
    fig["model_jtol_errors"] = errors
    fig["model_jtol_margin_min_mv"] = float(np.min(margin))
    fig["model_jtol_sigma_mean_mv"] = float(np.mean(sigma))
    fig["model_jtol_track_peak_ui"] = tracking_peak(trace["tau_ui"], trace["phase_ui"])
    fig["model_jtol_track_linear_ui"] = float(loop.tracking_error_ui(JTOL_UI, JTOL_HZ))
    fig["model_jtol_rj_ps"] = RJ_PS
    fig["model_jtol_pad_noise_mv"] = PAD_NOISE_MV
    for key, value in jitter_figures(JTOL_UI, JTOL_HZ).items():
        fig[f"model_jtol_{key}"] = value
    return tolerance_met(log10_ber, errors)


def jtol_margin_step(params, folder, fig, start_passes, binary=BINARY):
    """Largest sinusoidal jitter amplitude at JTOL_HZ whose BER estimate
    stays at or below 1e-12 with no decision error or slip.

    Every run has the assumptions of the tolerance run (seed, settle and
    measure words, random jitter, pad noise and the slicers' noise) and is
    judged on its unfloored estimate. The verdict at JTOL_UI is that run's
    own. The runs go one after another, because signoff already runs the
    three corners side by side.
    """
    start = os.times()
    verdicts = {JTOL_UI: start_passes}

    def passes(amplitude):
        if amplitude not in verdicts:
            log10_ber, _, errors = jtol_probe(params, folder, amplitude, binary)
            verdicts[amplitude] = tolerance_met(log10_ber, errors)
        return verdicts[amplitude]

    found, note = margin_figures(bisect_margin(passes))
    end = os.times()
    fig.update(found)
    fig["model_jtol_margin_cpu_s"] = (end.children_user + end.children_system) \
        - (start.children_user + start.children_system)
    print(note)


def wake_run(params, wake, folder, name, ppm=0, binary=BINARY, idle=WAKE_IDLE, window=WAKE_WINDOW):
    """One idle and wake on held codes; the model's figures and the measure."""
    trace = folder / f"{name}_trace.txt"
    got = run_model(params, folder, name, "wake",
                    [f"+wake={wake}", f"+wake_trace={trace}", f"+ppm={ppm}", f"+idle_words={idle}",
                     f"+mission_words={WAKE_MISSION}", f"+after_words={WAKE_LIMIT + window}"], binary)
    if got.get("model_wake_blend") != 1.0:
        raise ModelError(f"wake run {name} did not reach the end of the trajectory")
    return got, wake_measure(read_wake_trace(trace), logic_codes(), window)


def wake_step(params, wake, folder, fig, binary=BINARY):
    got, found = wake_run(params, wake, folder, "wake", 0, binary)
    fig["model_wake_words"] = found["words"]
    fig["model_wake_error_free"] = int(found["found"])
    fig["model_wake_lock_words"] = found["lock_words"]
    fig["model_wake_window_words"] = found["window"]
    fig["model_wake_window_bits"] = 16 * found["window"]
    fig["model_wake_idle_words"] = found["idle_words"]
    fig["model_wake_idle_drift"] = int(found["idle_drift"])
    fig["model_wake_codes_moved"] = int(got["model_wake_codes_moved"])
    for key, value in got.items():
        if key.startswith(("model_wake_clock_shift", "model_wake_front", "model_wake_offset_shift")):
            fig[key] = value

    # +300 ppm, which gates nothing
    got, found = wake_run(params, wake, folder, f"wake_p{WAKE_PPM}", WAKE_PPM, binary)
    fig[f"model_wake_words_{WAKE_PPM}ppm"] = found["words"]
    fig[f"model_wake_error_free_{WAKE_PPM}ppm"] = int(found["found"])
    fig[f"model_wake_lock_words_{WAKE_PPM}ppm"] = found["lock_words"]
    fig[f"model_wake_idle_drift_{WAKE_PPM}ppm"] = int(found["idle_drift"])


def ppm_step(params, folder, fig, binary=BINARY):
    total, bits = 0, 0
    for ppm in PPM:
        tag = f"{'p' if ppm > 0 else 'm'}{abs(ppm)}"
        got = run_model(params, folder, f"ppm_{tag}", "ppm",
                        [f"+ppm={ppm}", f"+measure_words={PPM_WORDS}"], binary)
        errors = int(got["model_ppm_errors_run"])
        fig[f"model_ppm_{tag}_errors"] = errors
        fig[f"model_ppm_{tag}_status"] = int(got["model_ppm_status"])
        total += errors
        bits += int(got["model_ppm_bits"])
    fig["model_ppm_errors"] = total
    fig["model_ppm_bits"] = bits


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def setting():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--params", default=None, help="parameter file instead of a characterisation")
    parser.add_argument("--wake", default=None, help="wake file of the moving parameters, with --params")
    parser.add_argument("--binary", default=str(BINARY), help="model binary")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        corner, header = spice.corner_from_env()
        cells = spice.cells_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    else:
        corner = args.corner
        header = spice.header(corner)
        cells = spice.cells_text()
        folder = Path(args.folder or ROOT / "build" / "work" / "model" / corner)
        vdd = spice.corners()[corner]["vdd"]
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, cells, folder, vdd, args


def print_figures(fig):
    for name in sorted(fig):
        value = fig[name]
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.6g}")


def main():
    corner, header, cells, folder, vdd, args = setting()
    start = os.times()
    fig = {}

    if args.params:
        if not args.wake:
            raise ModelError("--params needs --wake")
        params, wake = Path(args.params).resolve(), Path(args.wake).resolve()
    else:
        boosts = characterise.boost_resets()
        keep = {}
        char = characterise.characterise(header, cells, corner, folder / "char", vdd, *boosts, keep=keep)
        params = folder / "char" / characterise.PARAMS
        fig.update({k: v for k, v in char.items() if k.startswith("char_")})
        fig.update(characterise.characterise_wake(header, cells, corner, folder / "char", boosts, keep))
        wake = folder / "char" / characterise.WAKE
    for path in (params, wake):
        if not path.is_file():
            raise ModelError(f"no parameter file {path}")

    binary = Path(args.binary).resolve()
    train_step(params, folder, corner, fig, binary)
    scurve_step(params, folder, fig, binary)
    jtran_step(params, folder, corner, fig, binary)
    start_passes = jtol_step(params, folder, fig, binary)
    jtol_margin_step(params, folder, fig, start_passes, binary)
    ppm_step(params, folder, fig, binary)
    wake_step(params, wake, folder, fig, binary)

    print(f"model: wake after {WAKE_IDLE} word clocks of idle at 0 ppm, error-free over "
          f"{WAKE_WINDOW} word clocks ({16 * WAKE_WINDOW} bits) checked by the PRBS checker and "
          f"the model's own check; the +{WAKE_PPM} ppm wake gates nothing")
    print("model: the BER estimate assumes 1 ps rms random jitter on every transmitter edge, "
          "2 mV rms noise at the pad referred through the front end's main-cursor gain, "
          "the slicers' stated noise, and correct decisions behind the DFE tap")
    end = os.times()
    fig["model_cpu_s"] = (end.children_user + end.children_system + end.user + end.system) \
        - (start.children_user + start.children_system + start.user + start.system)
    print_figures(fig)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, characterise.CharacteriseError, spice.SpiceError, measure.MeasureError,
            OSError, KeyError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
