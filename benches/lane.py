#!/usr/bin/env python3
# ==============================================================================
# lane.py -- PRBS7 lane on trained codes, against the model
# ==============================================================================
"""Lane bench: PRBS7 through the channel into the transistor lane on the
codes that rx_logic trained on the model, with the model's eye beside it.

Every eye is read at the sampling instant, the rising crossing of a slicer
clock pin plus the characterised aperture. The model samples there and the
error words are checked there, so sch_eye_mv, sch_eye_input_mv and
model_eye_mv (same codes, same bits) compare like with like in
eye_error_pct. The summer eye at the clock pin's own crossing, ahead of
the slicers' kick, is printed as sch_eye_pin_mv and gates nothing.

Inside `signoff run` the corner header, the block netlists and the run
folder come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.
"""

import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from rajolo import bench, characterise, clocks, measure, spice  # noqa: E402
from rajolo.measure import STEP, UI  # noqa: E402
import model as model_bench  # noqa: E402

ROOT = spice.ROOT

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SETTLE_BITS = 32
MIN_COMPARED = 254                 # over all segments together
# Two segments side by side keep the wall time of a corner inside the CI
# run; each holds the drift check's two PRBS periods and its half of the
# dither triangle.
SEGMENTS = 2
PATTERN_SHIFT = 40                 # PRBS bits skipped per segment
TX_START = 0.2e-9
TAIL = 1.2e-9                      # after the last bit reaches the pads
CLOCK_FIRST_RISE = 20e-12
RESET_RELEASE = 1.0e-9
DITHER = 13
DRIFT_LIMIT = 2e-3
DRIFT_BITS = 2 * 127                # a PRBS period at each end
GUARD_TIME = 5e-12
GUARD_VOLTS = 5e-3
# The slicers' kick pulls the summer output in from the clock crossing to
# about 10 ps after the instant. The eye-centre scan bridges this window
# after the instant with a straight line, so the dip cannot cut the eye
# width short. The height at the instant itself is never bridged.
KICKBACK = (0.25e-12, 12e-12)
CHAR_WORKERS = 2
PROGRESS_SECONDS = 60

# ------------------------------------------------------------------------------
# Training on the model
# ------------------------------------------------------------------------------
# The transistor slicers carry no mismatch, so the model trains with its
# random slicer offsets off; the stated jitter and pad noise stay on.
TRAIN_ARGS = ("+offset_sigma_mv=0", "+rj_ps=1", "+pad_noise_mv=2", "+prbs_seed=127", "+after_words=2048")
PARAMS = characterise.PARAMS
# The model's own eye centre on the lane's codes is scanned over this many
# codes either side of the trained one, each over four PRBS7 periods.
MODEL_SCAN_CODES = 32
MODEL_SCAN_BITS = 4 * 127
CHAR_FIGURES = "figures.txt"
COUNTS = ("_status", "_words", "_pi_d", "_pi_x", "_tap", "_errors", "_bits")

# ------------------------------------------------------------------------------
# Solver settings
# ------------------------------------------------------------------------------
# The tables replace the PWL and PULSE sources by B sources with the same
# waveforms and no breakpoints, with the KLU solver. Above about 2 ps at tt
# and 1.5 ps at ff the Newton count per point doubles and a solve soon
# fails, and a failed solve is never recovered with these devices: every
# retry down to 1e-24 s fails too (the log names chp, the first node after
# the channel, whatever the cause). 2 ps itself stopped once at tt. A
# segment that stops that way is run again on the next rung; the last rung
# is the first lane's setting, 1 ps with its own sources.
NUMERICS = {
    "2p0":    {"step": 2.0e-12,  "solver": "klu",    "breakpoints": False},
    "1p75":   {"step": 1.75e-12, "solver": "klu",    "breakpoints": False},
    "1p5":    {"step": 1.5e-12,  "solver": "klu",    "breakpoints": False},
    "1p25":   {"step": 1.25e-12, "solver": "klu",    "breakpoints": False},
    "landed": {"step": 1.0e-12,  "solver": "sparse", "breakpoints": True},
}
LADDER = ("2p0", "1p75", "1p5", "1p25", "landed")
FIRST_RUNG = {"ss": "2p0", "tt": "1p75", "ff": "1p25"}

SLICERS = bench.LANE_SLICERS
GROUPS = bench.SUPPLY_GROUPS
CLOCKS = ("ci", "cib", "cq", "cqb")
INNER = ("s0p", "s0n", "s1p", "s1n", "c2p", "c2n", "ckdp", "ckdn", "ckxp", "ckxn")
WORD_NAMES = bench.WORD_NAMES


class LaneError(RuntimeError):
    """A lane run that failed one of the bench's own checks."""


def channel_delay():
    """Line delay of the generated channel, from its header."""
    for line in (ROOT / "spice" / "channel.sp").read_text().splitlines()[:30]:
        if "line delay" in line:
            return float(line.split()[-2]) * 1e-12
    raise LaneError("spice/channel.sp gives no line delay")


def trim_word(codes, name):
    """Sign-magnitude word of a slicer's trained trim; the error slicers'
    codes already carry dlev."""
    return bench.sign_magnitude(codes["trim"][name])


# ------------------------------------------------------------------------------
# Characterisation and training
# ------------------------------------------------------------------------------
def write_figures(path, fig):
    Path(path).write_text("".join(f"{name} = {fig[name]:.9g}\n" for name in sorted(fig)))


def read_figures(path):
    fig = spice.figures(Path(path).read_text())
    for name in ("char_aperture_data_ps", "char_aperture_edge_ps", "char_cpu_s"):
        if name not in fig:
            raise LaneError(f"{path}: no {name}")
    return fig


def check_origins(records):
    """The model's transmitter and clocks must start where the lane's do."""
    for name, lane_value in (("tx_start", TX_START), ("clock_first_rise", CLOCK_FIRST_RISE)):
        if abs(float(records[name][0]) - lane_value) > 1e-15:
            raise LaneError(f"parameter {name} is {records[name][0]:.4e} s, the lane's {lane_value:.4e} s")


def table_threshold(records, code):
    """Data-slicer threshold of the characterised table at a signed trim code."""
    codes = np.asarray(records["trim_code"]).round().astype(int)
    where = np.nonzero(codes == int(code))[0]
    if where.size != 1:
        raise LaneError(f"trim code {code} is not in the characterised table")
    return float(records["trim_data_v"][where[0]])


def train(params, folder, boosts, fig):
    """Codes that rx_logic reaches on the model from reset. The training
    figures go into fig before the status is judged."""
    got = model_bench.run_model(params, folder, "train", "train", TRAIN_ARGS)
    for key, value in got.items():
        if key.startswith("model_train_"):
            whole = key.endswith(COUNTS) or "_trim_" in key
            fig[key] = int(value) if whole and float(value).is_integer() else value
    if got.get("model_train_status") != 1:
        raise LaneError(f"training on the model ended with status {got.get('model_train_status')}")
    try:
        codes = {"pi_data": int(got["model_train_pi_d"]),
                 "separation": int(round(got["model_train_separation"])),
                 "tap": int(got["model_train_tap"]),
                 "trim": {s: int(got[f"model_train_trim_{s}"]) for s in SLICERS}}
    except KeyError as exc:
        raise LaneError(f"training printed no {exc}") from exc
    codes["boost1"], codes["boost2"] = boosts
    return codes


def eye_args(codes, pi_d, bits, skip=0):
    """Model arguments of a noise-free eye on the given codes and data code."""
    extra = ["+codes=given", f"+pi_d={pi_d}", f"+tap={codes['tap']}",
             f"+settle_bits={SETTLE_BITS}", f"+bits={bits}", "+prbs_seed=127",
             f"+prbs_skip={skip}", "+noise=0", "+offset_sigma_mv=0"]
    return extra + [f"+trim_{s}={codes['trim'][s]}" for s in SLICERS]


def model_eye(params, folder, codes, segment, bits):
    """Noise-free model eye at the summer outputs on the lane's codes, over
    the bits that the segment compares."""
    extra = eye_args(codes, codes["pi_data"], bits, PATTERN_SHIFT * segment)
    got = model_bench.run_model(params, folder, f"eye{segment}", "eye", extra)
    for key in ("model_eye_mv", "model_eye_even_mv", "model_eye_odd_mv", "model_eye_bits"):
        if key not in got:
            raise LaneError(f"model eye printed no {key}")
    if int(got["model_eye_bits"]) != bits:
        raise LaneError(f"model eye took {int(got['model_eye_bits'])} bits, {bits} asked")
    return got


def code_offsets(records, key, centre, codes):
    """Instants of the given data codes less that of the centre code, from
    the characterised table, each within one UI either way (s)."""
    table = np.asarray(records[key], dtype=float)
    if table.size != bench.STEPS:
        raise LaneError(f"parameter {key} holds {table.size} codes, not {bench.STEPS}")
    gap = table[np.asarray(codes) % bench.STEPS] - table[centre % bench.STEPS]
    return (gap + UI) % (2 * UI) - UI


def model_phase_offsets(params, folder, codes, records):
    """Distance of the lane's data instants from the model's own eye centre,
    even and odd apart, in interpolator steps (positive: centre after the
    instant). The noise-free model eye is scanned over the data codes about
    the trained one and its centre taken as the lane takes the schematic's."""
    centre = codes["pi_data"]
    scan = np.arange(centre - MODEL_SCAN_CODES, centre + MODEL_SCAN_CODES + 1)
    heights = {"even": [], "odd": []}
    for code in scan:
        extra = eye_args(codes, code % bench.STEPS, MODEL_SCAN_BITS)
        got = model_bench.run_model(params, folder, f"centre{code - centre:+d}", "eye", extra)
        for name in heights:
            if f"model_eye_{name}_mv" not in got:
                raise LaneError(f"model eye at code {code % bench.STEPS} printed no model_eye_{name}_mv")
            heights[name].append(got[f"model_eye_{name}_mv"])
    fig = {}
    for name in heights:
        # in codes the centre is what the training aims at; in time it is
        # what the lane measures, and the interpolator's INL lies between them
        fig[f"model_centre_{name}_codes"] = measure.half_height_centre(scan - centre, heights[name])
        offsets = code_offsets(records, f"inst_data_{name}", centre, scan)
        order = np.argsort(offsets, kind="stable")
        fig[f"model_phase_offset_{name}_steps"] = \
            measure.half_height_centre(offsets[order], np.asarray(heights[name])[order]) / STEP
    fig["model_phase_offset_steps"] = abs(measure.largest(
        [fig["model_phase_offset_even_steps"], fig["model_phase_offset_odd_steps"]]))
    return fig


# ------------------------------------------------------------------------------
# Short decks
# ------------------------------------------------------------------------------
def logic_rise(header, cells, corner, vdd, code, folder, numerics=NUMERICS["1p75"]):
    """First clk_logic rising edge after reset release at the lane's data
    code, from the clock path and deserialiser alone, with the lane's own
    clock sources."""
    body = (ROOT / "spice" / "rx_lane.sp").read_text() + (ROOT / "benches" / "logic_start.cir").read_text()
    body = body.replace("@CLOCKS@", bench.quadrature_clocks(vdd, CLOCK_FIRST_RISE, numerics["breakpoints"]))
    body = body.replace("@CODE@", bench.static_code("c", code, 7, vdd))
    body = body.replace("@RELEASE@", f"{RESET_RELEASE:.4e}")
    body = body.replace("@RELEASE_END@", f"{RESET_RELEASE + 20e-12:.4e}")
    body = body.replace("@STOP@", f"{RESET_RELEASE + 2.5e-9:.4e}")
    deck = spice.compose(body, corner, [], title="logic clock", header_text=header, cells=cells)
    fig = spice.run(deck, folder, "logic")
    if "tlogic_ps" not in fig:
        raise LaneError("clk_logic never rose after reset")
    return fig["tlogic_ps"] * 1e-12 - RESET_RELEASE


def dfe_loop(header, cells, corner, folder):
    body = (ROOT / "benches" / "dfe_loop.cir").read_text()
    deck = spice.compose(body, corner, [], title="dfe loop", header_text=header, cells=cells)
    fig = spice.run(deck, folder, "dfe_loop")
    if "dfe_loop_ps" not in fig:
        raise LaneError("dfe loop bench printed no dfe_loop_ps")
    return fig["dfe_loop_ps"]


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------
def dither_chunk(segment, segments):
    """The segment's contiguous share of the triangle's offsets."""
    return np.array_split(np.arange(-DITHER, DITHER + 1), segments)[segment]


def segment_dither(centre, segment, segments, count, first_step):
    """Dither codes of one segment, one a word.

    A segment holds its chunk's first offset until launch first_step (the
    settling bits), then moves one step a word, turning at either extreme.
    """
    chunk = dither_chunk(segment, segments)
    held = [(centre + int(chunk[0])) % bench.STEPS] * first_step
    return held + bench.triangle(centre, DITHER, count - first_step, offset=int(chunk[0])), len(chunk) - 1


def plans(codes, logic_rise, segments=SEGMENTS):
    return [Plan(codes, logic_rise, s, segments) for s in range(segments)]


def compared_bits(segment, segments):
    """Bits that one segment compares: its share of the whole, the words of
    its part of the dither triangle, and two PRBS periods for its drift
    check, whichever is most."""
    steps = len(dither_chunk(segment, segments)) - 1
    return max(-(-MIN_COMPARED // segments) + 8, (steps + 2) * 16, DRIFT_BITS + 8)


def eye_bits(segment, segments):
    """Bits of a segment's eye: every bit it sends after settling."""
    return compared_bits(segment, segments) + 24


class Plan:
    """Bits, dither codes and launch instants of one lane segment."""

    def __init__(self, codes, logic_rise, segment=0, segments=1):
        self.segment = segment
        self.delay = channel_delay()
        self.min_compared = -(-MIN_COMPARED // segments)
        self.compared = compared_bits(segment, segments)
        self.eye_bits = eye_bits(segment, segments)
        self.total_bits = SETTLE_BITS + self.eye_bits
        self.stop = TX_START + self.delay + self.total_bits * UI + TAIL
        shift = PATTERN_SHIFT * segment
        self.pattern = bench.pattern(self.total_bits + shift)[shift:]
        self.centre = (codes["pi_data"] + codes["separation"]) % bench.STEPS
        # clk_logic first rises logic_rise after reset release; each code is
        # launched a quarter of a word later, inside the high half of clk_logic
        first = RESET_RELEASE + logic_rise
        count = int((self.stop - first) / bench.WORD) + 1
        self.launches = [0.0] + [first + k * bench.WORD + bench.WORD / 4 for k in range(count)]
        settled = TX_START + self.delay + SETTLE_BITS * UI
        first_step = next(k for k, t in enumerate(self.launches) if t > settled)
        self.dither, self.steps = segment_dither(self.centre, segment, segments, count + 1, first_step)


def lane_deck(header, cells, corner, codes, vdd, plan, numerics=NUMERICS["1p75"]):
    rx_lane = (ROOT / "spice" / "rx_lane.sp").read_text()
    channel = (ROOT / "spice" / "channel.sp").read_text()
    marks = numerics["breakpoints"]
    reset = [(0.0, 1.0), (RESET_RELEASE, 1.0), (RESET_RELEASE + 20e-12, 0.0)]
    if marks:
        reset_source = f"vrst rst 0 {bench.pwl_text(reset, vdd)}"
    else:
        reset_source = f"brst rst 0 v={{{bench.table_text(reset, vdd)}}}"
    lines = ["* supplies, one per block group"]
    lines += [f"vdd_{g} vdd_{g} 0 {{vdd}}" for g in GROUPS]
    lines += [
        bench.transmitter(plan.pattern, TX_START, breakpoints=marks),
        "xch txp txn chp chn channel",
        "* AC coupling at the receiver",
        f"cacp chp padp {bench.AC_CAP}",
        f"cacn chn padn {bench.AC_CAP}",
        bench.quadrature_clocks(vdd, CLOCK_FIRST_RISE, breakpoints=marks),
        "* codes from the logic",
        bench.static_code("pid", codes["pi_data"], 7, vdd),
        bench.launched_code("pix", plan.dither, plan.launches, vdd, breakpoints=marks),
        bench.static_code("ba", codes["boost1"], 3, vdd),
        bench.static_code("bb", codes["boost2"], 3, vdd),
        bench.static_code("tap", codes["tap"], 5, vdd),
    ]
    lines += [bench.static_code(f"t{s}", trim_word(codes, s), 8, vdd) for s in SLICERS]
    lines += [
        "vcal cal 0 0",
        "vpd pd 0 0",
        reset_source,
    ]
    lines += bench.lane_instance()
    saved = [f"v(xlane.{n})" for n in INNER]
    saved += [f"v({w}{i})" for w in WORD_NAMES for i in range(8)]
    saved += ["v(clk_word)", "v(clk_logic)"] + [f"v(pix{i})" for i in range(7)]
    saved += [f"i(vdd_{g})" for g in GROUPS]
    saved += [f"v({c})" for c in CLOCKS] + [f"i(v{c})" for c in CLOCKS]
    if numerics["solver"] == "klu":
        lines += [".options klu"]
    # only the measured vectors are kept, so a long segment stays small in memory
    lines += [
        f".tran {numerics['step']:.3e} {plan.stop:.4e}",
        ".control",
        "save " + " ".join(saved),
        "run",
        "write lane.raw " + " ".join(saved),
        "rusage time",
        ".endc",
    ]
    return spice.compose(rx_lane + channel + "\n".join(lines), corner, [], title="lane",
                         header_text=header, cells=cells)


def run_segment(header, cells, corner, codes, vdd, plan, rungs, folder, spent):
    """Run one segment down the ladder of solver settings; returns the rung
    that finished and the number of runs that stopped on a step too small.
    Any other failure, or the last rung's, ends the bench."""
    for retries, rung in enumerate(rungs):
        deck = lane_deck(header, cells, corner, codes, vdd, plan, NUMERICS[rung])
        try:
            # the run's own CPU counts a stopped run and leaves out the model runs beside it
            spice.run_log(deck, folder, "lane", spent)
            return rung, retries
        except spice.SpiceError:
            # ngspice exits non-zero, so the reason is read from the log
            log = Path(folder, "lane.log")
            stopped = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stopped or rung == rungs[-1]:
                raise
            log.rename(Path(folder, f"lane_{rung}.log"))
    raise LaneError("no solver setting given")


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------
def say(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def simulated_time(log, tail=4096):
    """Last simulated time that ngspice reported in a log, or None before
    its first report. ngspice writes ' Reference value : T' lines to its
    log about four times a second while a transient runs."""
    try:
        with open(log, "rb") as f:
            f.seek(0, os.SEEK_END)
            f.seek(max(0, f.tell() - tail))
            text = f.read().decode(errors="replace")
    except FileNotFoundError:
        return None
    for line in reversed(text.replace("\r", "\n").splitlines()):
        words = line.split(":")
        if len(words) == 2 and words[0].strip() == "Reference value":
            try:
                return float(words[1])
            except ValueError:
                continue
    return None


class Progress:
    """Each running segment's simulated time on stderr about once a minute."""

    def __init__(self, logs, stops, jobs, seconds=PROGRESS_SECONDS):
        self.logs, self.stops, self.jobs, self.seconds = logs, stops, jobs, seconds
        self.done = threading.Event()
        self.thread = threading.Thread(target=self.report, daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.done.set()
        self.thread.join()

    def report(self):
        while not self.done.wait(self.seconds):
            for k, (log, stop, job) in enumerate(zip(self.logs, self.stops, self.jobs)):
                now = simulated_time(log)
                if job.done() or now is None:
                    continue
                say(f"segment {k} at {1e9 * now:.2f} of {1e9 * stop:.2f} ns simulated")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def vector(w, name):
    for key in (f"v(xlane.{name})", f"xlane.{name}", f"v({name})", name):
        if key in w:
            return w[key]
    raise LaneError(f"no vector {name} in the raw file")


def sampling_instants(t, w, vdd, t_ap):
    even = measure.crossings(t, vector(w, "ckdp"), vdd / 2) + t_ap
    odd = measure.crossings(t, vector(w, "ckdn"), vdd / 2) + t_ap
    inst = np.concatenate([even, odd])
    is_even = np.concatenate([np.ones(even.size, bool), np.zeros(odd.size, bool)])
    order = np.argsort(inst)
    inst, is_even = inst[order], is_even[order]
    inside = (inst > t[0] + 10e-12) & (inst < t[-1] - 10e-12)
    return inst[inside], is_even[inside]


def check_launches(t, w, vdd, plan):
    """Code launches inside the run, and those that land while clk_logic is
    low, where the logic's own launch on its rising edge never would."""
    logic = vector(w, "clk_logic")
    times = np.array([x for x in plan.launches[1:] if x < t[-1]])
    level = measure.sample(t, logic, times)
    return {"sch_code_launches": int(times.size), "sch_code_launches_late": int(np.count_nonzero(level < 0.8 * vdd))}


def summer_at(t, s0, s1, instants, even):
    """Each instant's own summer output: the even summer at even instants,
    the odd one at odd instants."""
    return np.where(even, measure.sample(t, s0, instants), measure.sample(t, s1, instants))


def eye_figures(prefix, values, sent, even):
    """Eye heights of the even and odd samples and the worse of the two (mV)."""
    heights = [measure.eye_height(values[m], sent[m]) for m in (even, ~even)]
    return {f"{prefix}_mv": 1e3 * measure.worst(heights),
            f"{prefix}_even_mv": 1e3 * heights[0], f"{prefix}_odd_mv": 1e3 * heights[1]}


def summer_eyes(t, s0, s1, c2, instants, even, sent, aperture):
    """Summer and CTLE output eyes at the sampling instants, and the summer
    eye at the slicer clock pin's crossings (the instants less the
    aperture)."""
    instants = np.asarray(instants, dtype=float)
    at_instant = summer_at(t, s0, s1, instants, even)
    fig = eye_figures("sch_eye", at_instant, sent, even)
    fig.update(eye_figures("sch_eye_input", measure.sample(t, c2, instants), sent, even))
    fig.update(eye_figures("sch_eye_pin", summer_at(t, s0, s1, instants - aperture, even), sent, even))
    fig["sch_ones_median_mv"] = 1e3 * float(np.median(at_instant[np.asarray(sent) == 1]))
    return fig


def phase_offsets(t, s0, s1, instants, even, sent, mask=KICKBACK):
    """Distance of the even and odd sampling instants from their own eye
    centres, in interpolator steps (positive: centre after the instant),
    and the larger of the two in magnitude."""
    fig, scans = {}, {}
    for name, m, sig in (("even", even, s0), ("odd", ~even, s1)):
        centre, offsets, heights = measure.eye_centre(t, sig, instants[m], sent[m], mask=mask)
        fig[f"sch_phase_offset_{name}_steps"] = centre / STEP
        scans[name] = (offsets, heights)
    fig["sch_phase_offset_steps"] = abs(measure.largest(
        [fig["sch_phase_offset_even_steps"], fig["sch_phase_offset_odd_steps"]]))
    return fig, scans


def spacings(even, odd):
    """Even-to-odd spacings over the regular cycles and the count of missed,
    runt or doubled edges (clocks.regular_spacings), as a lane failure."""
    try:
        return clocks.regular_spacings(even, odd)
    except clocks.ClockError as error:
        raise LaneError(f"clock edges: {error}") from error


def clock_spacing(t, w, vdd, start, stop):
    """Shortest and longest even-to-odd spacing of the data clocks (ckdp to
    ckdn) and the edge clocks (ckxp to ckxn) between start and stop (ps),
    and the count of clock cycles with a missed or doubled edge."""
    fig = {}
    for name, even, odd in (("data", "ckdp", "ckdn"), ("edge", "ckxp", "ckxn")):
        rise_even = measure.crossings(t, vector(w, even), vdd / 2)
        rise_odd = measure.crossings(t, vector(w, odd), vdd / 2)
        rise_even = rise_even[(rise_even >= start) & (rise_even <= stop + bench.CYCLE)]
        gaps, irregular = spacings(rise_even, rise_odd)
        low, high = clocks.extremes(gaps)
        fig[f"sch_clock_spacing_{name}_min_ps"] = 1e12 * low
        fig[f"sch_clock_spacing_{name}_max_ps"] = 1e12 * high
        fig[f"sch_clock_irregular_{name}"] = irregular
    return fig


def error_check(t, s0, s1, instants, even, words, guard_volts=GUARD_VOLTS):
    """Error words against each error slicer's own threshold in the lane.

    On every other bit of its own, each error slicer's threshold is fitted
    from its error bits against the summer output at its instants, with the
    band between its highest level decided 0 and its lowest decided 1. The
    remaining bits are judged outside that band with the guard of the edge
    words. words[k] belongs to the sample at instants[k]. Returns the
    figures and the reasons the words cannot be trusted: a slicer that made
    one decision only, or whose decisions leave fewer than half of its
    judged bits outside the band.
    """
    words = np.asarray(words)
    if words.shape != np.shape(instants):
        raise LaneError("error words and sampling instants differ in length")
    fig = {"sch_err_mismatches": 0, "sch_err_checked": 0, "sch_err_fit_misfits": 0}
    problems = []
    for name, m, sig in (("e0", even, s0), ("e1", ~even, s1)):
        at, bits = np.asarray(instants)[m], words[m]
        fit, judge = np.arange(at.size) % 2 == 0, np.arange(at.size) % 2 == 1
        levels = measure.sample(t, sig, at)
        fig[f"sch_err_ones_{name}"] = int(np.count_nonzero(bits == 1))
        fig[f"sch_err_highest_{name}_mv"] = 1e3 * float(levels.max())
        if np.all(bits[fit] == bits[fit][0]):
            problems.append(f"error slicer {name} decided {bits[fit][0]} on every bit, so its threshold "
                            f"is not seen (highest summer level {1e3 * levels.max():.1f} mV)")
            continue
        threshold, low, high, misfits = measure.threshold_band(levels[fit], bits[fit])
        reference = measure.decided_band(t, sig, at[judge], low, high, GUARD_TIME, guard_volts)
        mismatches, checked = measure.compare_decided(bits[judge], reference)
        if checked < np.count_nonzero(judge) / 2:
            problems.append(f"{name}: only {checked} of {np.count_nonzero(judge)} error bits lie outside "
                            f"its band of {1e3 * low:.1f} to {1e3 * high:.1f} mV")
        fig[f"sch_err_threshold_{name}_mv"] = 1e3 * threshold
        fig[f"sch_err_band_{name}_mv"] = 1e3 * (high - low)
        fig[f"sch_err_mismatches_{name}"] = mismatches
        fig["sch_err_mismatches"] += mismatches
        fig["sch_err_checked"] += checked
        fig["sch_err_fit_misfits"] += misfits
    return fig, problems


STEP_ERRORS = (LaneError, measure.MeasureError, model_bench.ModelError)


def attempt(problems, step, *args):
    """Result of one measuring step, or None with its reason kept, so that a
    step that cannot be measured leaves the other figures to be printed."""
    try:
        return step(*args)
    except STEP_ERRORS as exc:
        problems.append(str(exc))
        return None


def read_words(t, w, vdd):
    """Data, edge and error streams, each word read mid-word on a rising
    edge of clk_word; returns the streams and the strobe instants."""
    strobes = measure.crossings(t, vector(w, "clk_word"), vdd / 2)
    strobes = strobes[(strobes > RESET_RELEASE + 1.5e-9) & (strobes < t[-1] - 0.1e-9)]
    words = {n: measure.word_stream(t, [vector(w, f"{n}{i}") for i in range(8)], strobes, vdd)
             for n in WORD_NAMES}
    return words, strobes


def analog_bits(summer, inst, is_even, plan):
    """Summer decisions aligned to the sent bits: the decisions, their lag,
    and the instants, halves and sent bits of the compared run."""
    analog = (summer > 0).astype(np.int8)
    lag, _, _ = measure.align(analog, plan.pattern, SETTLE_BITS, plan.min_compared,
                              times=inst, sent_start=TX_START)
    index = np.arange(inst.size) - lag
    keep = (index >= SETTLE_BITS) & (index < plan.pattern.size)
    if not np.array_equal(index[keep], np.arange(SETTLE_BITS, SETTLE_BITS + int(keep.sum()))):
        raise LaneError("the sampled bits are not one run from the first compared bit")
    return analog, lag, inst[keep], is_even[keep], plan.pattern[index[keep]]


def word_checks(t, w, vdd, signals, inst, is_even, analog, lag, words, plan, apertures):
    """Error and edge words against the analog levels, and the bang-bang
    votes; returns the figures and the reasons the error words fail."""
    s0, s1, c2 = signals
    data = words["data"]
    fig = {}

    # word bit i against analog decision i + shift
    # only decisions on sent bits after settling take part
    first, end = lag + SETTLE_BITS, min(lag + plan.pattern.size, inst.size - 1)
    shift, _, _ = measure.align(data, analog[:end], first, plan.min_compared, max_fraction=0.05)
    pos = np.arange(data.size) - shift
    valid = (pos >= max(first, 0)) & (pos < end)
    pos = pos[valid]
    at, even_at = inst[pos], is_even[pos]

    # error words against each error slicer's threshold fitted in the lane
    checked, problems = error_check(t, s0, s1, at, even_at, words["err"][valid])
    fig.update(checked)

    # edge words against the CTLE output at the edge instants
    x_inst = np.sort(np.concatenate([measure.crossings(t, vector(w, "ckxp"), vdd / 2),
                                     measure.crossings(t, vector(w, "ckxn"), vdd / 2)])) + apertures["edge"]
    nxt = np.searchsorted(x_inst, at)
    following = inst[pos + 1]
    paired = nxt < x_inst.size
    paired[paired] &= x_inst[nxt[paired]] < following[paired]
    edge_ref = np.full(at.size, -1, dtype=np.int8)
    edge_ref[paired] = measure.decided(t, c2, x_inst[nxt[paired]], 0.0, GUARD_TIME, GUARD_VOLTS)
    fig["sch_edge_mismatches"], fig["sch_edge_checked"] = \
        measure.compare_decided(words["edge"][valid], edge_ref)

    # bang-bang votes over the run
    fig["sch_edge_early_votes"], fig["sch_edge_late_votes"] = measure.votes(data, words["edge"])
    return fig, problems


def measure_lane(w, vdd, plan, apertures):
    """Figures of one segment, the reasons it fails, the window of its
    compared bits (None when the bits do not align) and the eye traces."""
    t = w["time"]
    fig, problems = {}, []
    s0 = vector(w, "s0p") - vector(w, "s0n")
    s1 = vector(w, "s1p") - vector(w, "s1n")
    c2 = vector(w, "c2p") - vector(w, "c2n")
    fig["sch_dither_words"] = len([x for x in plan.launches[1:] if x < t[-1]])

    # PRBS errors on the data words
    words = attempt(problems, read_words, t, w, vdd)
    if words is not None:
        words, strobes = words
        got = attempt(problems, measure.align, words["data"], plan.pattern, SETTLE_BITS, plan.min_compared,
                      np.repeat(strobes, 8), TX_START)
        if got is not None:
            fig["sch_prbs_errors"], fig["sch_prbs_bits"] = got[1], got[2]

    # analog decisions aligned to the sent bits
    inst, is_even = sampling_instants(t, w, vdd, apertures["data"])
    aligned = attempt(problems, analog_bits, summer_at(t, s0, s1, inst, is_even), inst, is_even, plan)
    if aligned is None:
        return fig, None, None, problems
    analog, lag, k_inst, k_even, sent = aligned
    fig["sch_eye_bits"] = int(k_inst.size)

    # eyes at the summer and CTLE outputs
    eyes = attempt(problems, summer_eyes, t, s0, s1, c2, k_inst, k_even, sent, apertures["data"])
    fig.update(eyes or {})

    # sampling instant against the eye centre, even and odd apart
    offsets = attempt(problems, phase_offsets, t, s0, s1, k_inst, k_even, sent)
    scans = {}
    if offsets is not None:
        fig.update(offsets[0])
        scans = offsets[1]

    # even-to-odd spacing of the slicer clocks over the compared bits
    fig.update(attempt(problems, clock_spacing, t, w, vdd, k_inst[0], k_inst[-1]) or {})

    # summer mean from the first to the last compared bit
    shift = attempt(problems, measure.drift, t, (s0 + s1) / 2, k_inst[0], k_inst[-1], DRIFT_BITS // 2 * UI)
    if shift is not None:
        fig["sch_summer_drift_mv"] = 1e3 * shift

    # error and edge words
    if words is not None:
        checked = attempt(problems, word_checks, t, w, vdd, (s0, s1, c2), inst, is_even, analog, lag,
                          words, plan, apertures)
        if checked is not None:
            fig.update(checked[0])
            problems += checked[1]
    traces = {"t": t, "s0": s0, "s1": s1, "inst": k_inst, "even": k_even, "scans": scans}
    return fig, (k_inst[0], k_inst[-1]), traces, problems


def energy(w, vdd, window):
    """Energy per bit of every block group, plus the power the bench clocks
    deliver into the interpolator inputs."""
    t = w["time"]
    fig = {}
    total = 0.0
    for g in GROUPS:
        e = 1e12 * measure.energy_per_bit(t, -vdd * vector(w, f"i(vdd_{g})"), *window)
        fig[f"sch_energy_{g}_pj"] = e
        total += e
    clock = sum(vector(w, f"v({c})") * -vector(w, f"i(v{c})") for c in CLOCKS)
    fig["sch_energy_clock_in_pj"] = 1e12 * measure.energy_per_bit(t, clock, *window)
    fig["sch_energy_pj"] = total + fig["sch_energy_clock_in_pj"]
    return fig


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------
def plot_eye(traces, corner, path):
    """Summer outputs folded on their sampling instants, and the eye height
    against the sampling offset."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = traces["t"]
    grid = np.linspace(-UI, UI, 161)
    fig, (ax, scan) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for instant, even in zip(traces["inst"], traces["even"]):
        sig = traces["s0"] if even else traces["s1"]
        ax.plot(grid * 1e12, 1e3 * measure.sample(t, sig, instant + grid),
                color="tab:blue" if even else "tab:orange", lw=0.3, alpha=0.4)
    ax.axvline(0, color="k", lw=0.8)
    ax.set_xlabel("time from sampling instant (ps)")
    ax.set_ylabel("summer output (mV differential)")
    ax.set_title(f"Summer eyes, schematic lane at {corner}", fontsize=9)
    for name, (offsets, heights) in traces["scans"].items():
        scan.plot(offsets * 1e12, 1e3 * heights, label=name)
    scan.axvspan(KICKBACK[0] * 1e12, KICKBACK[1] * 1e12, color="0.85", label="kickback, bridged")
    scan.axhline(50, color="r", lw=0.8, ls="--")
    scan.axvline(0, color="k", lw=0.8)
    scan.set_ylim(bottom=0)
    scan.set_xlabel("sampling offset (ps)")
    scan.set_ylabel("eye height (mVppd)")
    scan.set_title("Margin scan", fontsize=9)
    scan.legend(fontsize=7)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def write_scans(scans, path):
    """Margin scans of the plotted segment, for the wire-load study."""
    if set(scans) != {"even", "odd"}:
        return
    offsets = scans["even"][0]
    if not np.array_equal(offsets, scans["odd"][0]):
        raise LaneError("even and odd margin scans are on different offsets")
    rows = ["# margin scans of segment 0, written by benches/lane.py",
            "offset_ps,even_mvppd,odd_mvppd"]
    rows += [f"{1e12 * x:.4f},{1e3 * e:.4f},{1e3 * o:.4f}"
             for x, e, o in zip(offsets, scans["even"][1], scans["odd"][1])]
    Path(path).write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def setting():
    """Corner, header, block netlists and run folder, from signoff or from arguments."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wscale-dfe", type=float, default=None,
                        help="wire-load scale of the summer and data slicers, in place of the corner's")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--reuse", default=None,
                        help="run folder of an earlier lane bench at this corner whose characterisation is used")
    parser.add_argument("--workers", type=int, default=CHAR_WORKERS, help="characterisation decks side by side")
    parser.add_argument("--plot", default=None, help="PNG of the summer eye and its margin scan")
    parser.add_argument("--segments", type=int, default=SEGMENTS, help="lane segments run side by side")
    parser.add_argument("--numerics", choices=["ladder"] + sorted(NUMERICS), default="ladder",
                        help="solver settings of the lane segments; ladder starts at the corner's rung")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        corner, header = spice.corner_from_env()
        cells = spice.cells_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        corner = args.corner
        overrides = {} if args.wscale_dfe is None else {"wscale_dfe": f"{args.wscale_dfe:g}"}
        header = spice.header(corner, **overrides)
        cells = spice.cells_text()
        suffix = "" if args.wscale_dfe is None else f"_w{args.wscale_dfe:g}"
        folder = Path(args.folder or ROOT / "build" / "work" / "lane" / f"{corner}{suffix}")
        vdd = spice.corners()[corner]["vdd"]
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, cells, folder, vdd, args


def cost_per_bit(cpu_seconds, bits):
    """CPU seconds of the lane segments per compared bit."""
    if bits <= 0 or not cpu_seconds > 0:
        raise LaneError(f"no lane cost: {cpu_seconds} s over {bits} bits")
    return cpu_seconds / bits


WORST = {"sch_eye_mv", "sch_eye_even_mv", "sch_eye_odd_mv", "sch_eye_input_mv", "sch_eye_input_even_mv",
         "sch_eye_input_odd_mv", "sch_eye_pin_mv", "sch_eye_pin_even_mv", "sch_eye_pin_odd_mv",
         "sch_clock_spacing_data_min_ps", "sch_clock_spacing_edge_min_ps",
         "model_eye_mv", "model_eye_even_mv", "model_eye_odd_mv"}
HIGHEST = {"sch_clock_spacing_data_max_ps", "sch_clock_spacing_edge_max_ps", "sch_err_highest_e0_mv",
           "sch_err_highest_e1_mv"}
LARGEST = {"sch_phase_offset_steps", "sch_phase_offset_even_steps", "sch_phase_offset_odd_steps",
           "sch_summer_drift_mv"}


def combine(figures):
    """One set of lane figures from the segments: counts add, eyes and the
    shortest spacing take the worst segment, the longest spacing the
    highest, offsets and drift the largest in magnitude, the rest the mean
    of the segments that give the figure."""
    out = {}
    names = sorted({name for f in figures for name in f})
    for name in names:
        values = [f[name] for f in figures if name in f]
        if name in WORST:
            out[name] = measure.worst(values)
        elif name in HIGHEST:
            out[name] = max(values)
        elif name in LARGEST:
            out[name] = measure.largest(values)
        elif isinstance(values[0], (int, np.integer)):
            out[name] = int(sum(values))
        else:
            out[name] = float(np.mean(values))
    return out


def eye_error_pct(model_mv, sch_mv):
    """Distance of the model's eye from the schematic's, in % of the schematic's."""
    if not sch_mv > 0:
        raise LaneError(f"schematic eye of {sch_mv:.1f} mVppd leaves nothing to compare")
    return 100 * abs(model_mv - sch_mv) / sch_mv


def cpu_now():
    now = os.times()
    return now.children_user + now.children_system + now.user + now.system


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
REQUIRED = ("sch_prbs_errors", "sch_prbs_bits", "sch_eye_mv", "sch_eye_input_mv", "sch_energy_pj",
            "model_eye_mv", "eye_error_pct", "sch_dfe_loop_ps", "sch_phase_offset_steps",
            "sch_clock_spacing_data_min_ps", "sch_clock_spacing_data_max_ps",
            "sch_clock_spacing_edge_min_ps", "sch_clock_spacing_edge_max_ps",
            "model_train_tap", "sch_err_mismatches", "sch_lane_cpu_s", "sch_bench_cpu_s")
BENCH_ERRORS = (LaneError, characterise.CharacteriseError, model_bench.ModelError, spice.SpiceError,
                measure.MeasureError, OSError, KeyError, ValueError)


def measure_segment(k, plan, folder, vdd, apertures, plot=None, corner=""):
    """Figures of one finished segment and the reasons it fails."""
    w = spice.read_raw(folder / f"segment{k}" / "lane.raw")
    problems = []
    seg = {"sch_dither_steps": plan.steps}
    seg.update(attempt(problems, check_launches, w["time"], w, vdd, plan) or {})
    got, window, traces, found = measure_lane(w, vdd, plan, apertures)
    seg.update(got)
    problems += found
    if window is not None:
        seg.update(attempt(problems, energy, w, vdd, window) or {})
    if plot and traces is not None:
        plot_eye(traces, corner, plot)
        write_scans(traces["scans"], Path(plot).with_suffix(".csv"))
    return seg, problems


def model_beside(seg, eye):
    """The model's eye figures of a segment, from a run on the bits that
    its plan compares, and the reason they do not match the schematic's
    bits. The schematic's count is known only once the segment is
    measured, so a segment that could not align its bits has none."""
    seg.update({key: eye[key] for key in ("model_eye_mv", "model_eye_even_mv", "model_eye_odd_mv")})
    seg["model_eye_bits"] = int(eye["model_eye_bits"])
    if "sch_eye_bits" in seg and seg["sch_eye_bits"] != seg["model_eye_bits"]:
        return (f"the model's eye took {seg['model_eye_bits']} bits, "
                f"the schematic's {seg['sch_eye_bits']}")
    return None


def outcome(job, problems):
    """Result of a finished job, or None with its reason kept."""
    try:
        return job.result()
    except BENCH_ERRORS as exc:
        problems.append(str(exc))
        return None


def run(corner, header, cells, folder, vdd, args, fig, failures):
    """Every step of the bench. Figures go into fig as they are made and the
    lane's findings into failures; a step that cannot go on raises."""
    if args.numerics == "ladder":
        rungs = LADDER[LADDER.index(FIRST_RUNG.get(corner, "1p5")):]
    else:
        rungs = (args.numerics,)

    # characterisation at the corner, or an earlier run's
    boosts = characterise.boost_resets()
    char_folder = Path(args.reuse).resolve() / "char" if args.reuse else folder / "char"
    if not args.reuse:
        say(f"characterisation at {corner} started")
        char = characterise.characterise(header, cells, corner, char_folder, vdd, *boosts, workers=args.workers)
        write_figures(char_folder / CHAR_FIGURES, char)
        say(f"characterisation done, {char['char_cpu_s']:.0f} CPU s")
    char = read_figures(char_folder / CHAR_FIGURES)
    fig.update({k: v for k, v in char.items() if k.startswith("char_")})
    params = char_folder / PARAMS
    records = characterise.read_params(params)
    check_origins(records)
    if [int(b) for b in records["boost"]] != list(boosts):
        raise LaneError(f"{params} was characterised at boost {records['boost']}, the logic resets to {boosts}")
    apertures = {"data": char["char_aperture_data_ps"] * 1e-12, "edge": char["char_aperture_edge_ps"] * 1e-12}
    fig["sch_aperture_ps"] = apertures["data"] * 1e12
    fig["sch_aperture_edge_ps"] = apertures["edge"] * 1e12

    # training on the model from reset
    say("training on the model started")
    codes = train(params, folder / "model", boosts, fig)
    say(f"codes trained on the model at {corner}: pi_data {codes['pi_data']}, separation "
        f"{codes['separation']}, tap {codes['tap']}, boost {boosts[0]}/{boosts[1]}, trims "
        + ", ".join(f"{s} {codes['trim'][s]}" for s in SLICERS))
    for name in ("e0", "e1"):
        fig[f"sch_err_table_{name}_mv"] = 1e3 * table_threshold(records, codes["trim"][name])

    # The model's eye centre and its eye on each segment's bits need only
    # the codes and the plan, so they run on one worker beside the decks.
    with ThreadPoolExecutor(max_workers=1) as model_pool:
        centre_job = model_pool.submit(model_phase_offsets, params, folder / "model_centre", codes, records)
        eye_jobs = [model_pool.submit(model_eye, params, folder / "model", codes, k, eye_bits(k, args.segments))
                    for k in range(args.segments)]
        lane_runs(header, cells, corner, folder, vdd, codes, rungs, args, apertures, (centre_job, eye_jobs),
                  fig, failures)


def lane_runs(header, cells, corner, folder, vdd, codes, rungs, args, apertures, model_jobs, fig, failures):
    """Short decks, the segments and their measurement, with the model's
    results from the jobs that run beside them."""
    centre_job, eye_jobs = model_jobs
    numerics = NUMERICS[rungs[0]]

    # short decks
    say("short decks (DFE loop, first clk_logic edge) started")
    fig["sch_dfe_loop_ps"] = dfe_loop(header, cells, corner, folder / "loop")
    rise = logic_rise(header, cells, corner, vdd, codes["pi_data"], folder / "logic", numerics)
    fig["sch_logic_rise_ps"] = rise * 1e12
    say("short decks done")

    # segments side by side, one ngspice thread each
    segments = plans(codes, rise, args.segments)
    spent = [[] for _ in segments]

    def one(k):
        try:
            return run_segment(header, cells, corner, codes, vdd, segments[k], rungs, folder / f"segment{k}",
                               spent[k])
        except BENCH_ERRORS as exc:
            return exc

    say("segments started, " + ", ".join(f"{k} to {1e9 * plan.stop:.2f} ns" for k, plan in enumerate(segments)))
    with ThreadPoolExecutor(max_workers=len(segments)) as pool:
        jobs = [pool.submit(one, k) for k in range(len(segments))]
        logs = [folder / f"segment{k}" / "lane.log" for k in range(len(segments))]
        with Progress(logs, [plan.stop for plan in segments], jobs):
            finished = [job.result() for job in jobs]
    fig["sch_lane_cpu_s"] = sum(sum(cpu) for cpu in spent)
    say(f"segments done, {fig['sch_lane_cpu_s']:.0f} CPU s")
    ran = [result for result in finished if not isinstance(result, Exception)]
    if ran:
        fig["sch_lane_step_ps"] = max(NUMERICS[rung]["step"] for rung, _ in ran) * 1e12
        fig["sch_lane_retries"] = sum(retries for _, retries in ran)

    # measurements of each segment that ran, with the model's eye on its bits
    say("measurement started")
    fig.update(outcome(centre_job, failures) or {})
    figures = []
    for k, plan in enumerate(segments):
        if isinstance(finished[k], Exception):
            failures.append(f"segment {k}: {finished[k]}")
            continue
        try:
            seg, problems = measure_segment(k, plan, folder, vdd, apertures,
                                            (args.plot or folder / "eye.png") if k == 0 else None, corner)
        except BENCH_ERRORS as exc:
            failures.append(f"segment {k}: {exc}")
            continue
        eye = outcome(eye_jobs[k], problems)
        mismatch = model_beside(seg, eye) if eye is not None else None
        if mismatch:
            problems.append(mismatch)
        failures += [f"segment {k}: {p}" for p in problems]
        figures.append(seg)
    fig["sch_segments"] = len(figures)
    if figures:
        fig.update(combine(figures))

    # the lane's cost, and model against schematic at the same instant
    if "sch_prbs_bits" in fig:
        fig["sch_cpu_s_per_bit"] = cost_per_bit(fig["sch_lane_cpu_s"], fig["sch_prbs_bits"])
    if "model_eye_mv" in fig and "sch_eye_mv" in fig:
        fig["eye_error_pct"] = eye_error_pct(fig["model_eye_mv"], fig["sch_eye_mv"])
    # the part of the schematic's phase offset that the model does not see
    for name in ("even", "odd"):
        if f"sch_phase_offset_{name}_steps" in fig and f"model_phase_offset_{name}_steps" in fig:
            fig[f"phase_gap_{name}_steps"] = \
                fig[f"sch_phase_offset_{name}_steps"] - fig[f"model_phase_offset_{name}_steps"]
    say("measurement done")


def own_checks(fig, segments):
    """The bench's own checks on the printed figures; a figure that is not
    there fails. Error words that disagree with the summer are counted in
    sch_err_mismatches and held by a row of the sign-off configuration, so
    a miss there leaves the run's other figures to be judged."""
    failures = []
    missing = [name for name in REQUIRED if name not in fig]
    if missing:
        failures.append("no figure " + ", ".join(missing))
    if abs(fig.get("sch_summer_drift_mv", 0.0)) > DRIFT_LIMIT * 1e3:
        failures.append(f"summer mean drifts by {fig['sch_summer_drift_mv']:.2f} mV")
    for name in ("data", "edge"):
        if fig.get(f"sch_clock_irregular_{name}", 0):
            failures.append(f"{fig[f'sch_clock_irregular_{name}']} {name} clock cycles miss or double an edge")
    if fig.get("sch_edge_mismatches", 0):
        failures.append(f"{fig['sch_edge_mismatches']} edge-word bits disagree with the CTLE output")
    if fig.get("sch_code_launches_late", 0):
        failures.append(f"{fig['sch_code_launches_late']} code launches land while clk_logic is low")
    if fig.get("sch_prbs_bits", 0) < MIN_COMPARED:
        failures.append(f"only {fig.get('sch_prbs_bits', 0)} bits compared")
    if fig.get("sch_dither_steps", 0) < 2 * DITHER - segments + 1:
        failures.append("the segments do not cover the whole dither triangle")
    return failures


def main():
    corner, header, cells, folder, vdd, args = setting()
    start, began = cpu_now(), time.monotonic()
    fig, failures = {}, []
    try:
        run(corner, header, cells, folder, vdd, args, fig, failures)
    except BENCH_ERRORS as exc:
        failures.append(str(exc))
    fig["sch_bench_cpu_s"] = cpu_now() - start
    fig["sch_bench_wall_s"] = time.monotonic() - began

    # every figure first, then the reasons the bench fails
    for name in sorted(fig):
        value = fig[name]
        print(f"{name} = {value:d}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")
    sys.stdout.flush()
    failures += own_checks(fig, args.segments)
    for f in failures:
        print(f"lane: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SpiceError, OSError, KeyError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
