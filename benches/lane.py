#!/usr/bin/env python3
# ==============================================================================
# lane.py -- PRBS7 through the channel into the transistor lane
# ==============================================================================
"""Lane bench.

Characterises the slicer aperture, the error slicers' threshold and the DFE
loop at the corner, runs the whole lane with PRBS7 through the channel, and
prints the lane figures. Inside `signoff run` the corner header and the block
netlists come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder is
$SIGNOFF_DIR. By hand: lane.py --corner tt [--standin deser,...] [--folder F].
"""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, measure, spice  # noqa: E402
from rajolo.measure import STEP, UI  # noqa: E402

ROOT = spice.ROOT
CODES = ROOT / "codes" / "tt.toml"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SETTLE_BITS = 32
MIN_COMPARED = 254                 # over all segments together
# One segment walks the whole dither triangle in 448 compared bits, which
# holds the drift check's two PRBS periods as well, and pays the channel
# flight, settling and tail once.
SEGMENTS = 1
TX_START = 0.2e-9
TAIL = 1.2e-9                      # after the last bit reaches the pads
CLOCK_FIRST_RISE = 20e-12
RESET_RELEASE = 1.0e-9
DITHER = 13
SEPARATION = 32                    # edge clock half a UI after the data clock
DRIFT_LIMIT = 2e-3
DRIFT_BITS = 2 * 127                # a PRBS period at each end
GUARD_TIME = 5e-12
GUARD_VOLTS = 5e-3
# The error slicers decide at the top of the eye, where the slicers' kickback
# rides on the summer outputs; in the lane their threshold sits up to 14 mV
# below the one the static probe finds, so bits nearer than this are not judged.
GUARD_VOLTS_ERR = 20e-3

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

SLICERS = ("d0", "d1", "e0", "e1", "x0", "x1")
GROUPS = ("fe", "dfe", "sl", "pi", "ck", "ds")
CLOCKS = ("ci", "cib", "cq", "cqb")
INNER = ("s0p", "s0n", "s1p", "s1n", "c2p", "c2n", "ckdp", "ckdn", "ckxp", "ckxn")
WORD_NAMES = ("data", "edge", "err")


class LaneError(RuntimeError):
    """A lane run that failed one of the bench's own checks."""


def load_codes(path=CODES):
    data = tomllib.loads(Path(path).read_text())
    for key in ("pi_data", "boost1", "boost2", "tap", "dlev", "trim"):
        if key not in data:
            raise LaneError(f"{path}: no {key}")
    return data


def channel_delay():
    """Line delay of the generated channel, from its header."""
    for line in (ROOT / "spice" / "channel.sp").read_text().splitlines()[:30]:
        if "line delay" in line:
            return float(line.split()[-2]) * 1e-12
    raise LaneError("spice/channel.sp gives no line delay")


def trim_word(codes, name):
    value = codes["trim"].get(name, 0)
    if name.startswith("e"):
        value += codes["dlev"]
    return bench.sign_magnitude(value)


# ------------------------------------------------------------------------------
# Slicer probes
# ------------------------------------------------------------------------------
class Probe:
    """One-decision runs of a slicer behind a loaded clock buffer."""

    def __init__(self, header, cells, corner, folder):
        # rx_lane.sp carries the dummy clock-pin load parameter
        self.body = (ROOT / "spice" / "rx_lane.sp").read_text() + \
            (ROOT / "benches" / "slicer_probe.cir").read_text()
        self.header, self.cells, self.corner = header, cells, corner
        self.folder = Path(folder)
        self.runs = 0

    def decide(self, step_at, before, after, trim, vcm=0.5):
        fields = {"STEP_AT": f"{step_at:.4e}", "V_BEFORE": f"{before:.6f}", "V_AFTER": f"{after:.6f}",
                  "VCM": f"{vcm:.4f}"}
        fields.update({f"T{i}": str(b) for i, b in enumerate(bench.bits_of(trim, 8))})
        body = self.body
        for key, value in fields.items():
            body = body.replace(f"@{key}@", value)
        deck = spice.compose(body, self.corner, [], title="slicer probe",
                             header_text=self.header, cells=self.cells)
        fig = spice.run(deck, self.folder, f"probe{self.runs}")
        self.runs += 1
        if "decision" not in fig or "tclk_ps" not in fig:
            raise LaneError("slicer probe printed no decision")
        return int(fig["decision"]), fig["tclk_ps"] * 1e-12

    def aperture(self, steps=9):
        """Offset from the clock pin's mid-swing crossing to the instant at
        which a +25 mV to -25 mV step stops being seen, by bisection."""
        lo, hi = -40e-12, 40e-12
        tclk = None
        for _ in range(steps):
            mid = (lo + hi) / 2
            d, tclk = self.decide(mid, 0.025, -0.025, 0)
            # still the level before the step: the step came after the aperture
            if d == 1:
                hi = mid
            else:
                lo = mid
        return 520e-12 + (lo + hi) / 2 - tclk

    def threshold(self, trim, vcm=0.5, steps=12):
        """Input level at which the decision flips for a trim word, at an
        input common mode, by bisection."""
        lo, hi = -0.4, 0.4
        if self.decide(-200e-12, lo, lo, trim, vcm)[0] != 0 or self.decide(-200e-12, hi, hi, trim, vcm)[0] != 1:
            raise LaneError(f"trim word {trim} leaves no threshold inside +-0.4 V")
        for _ in range(steps):
            mid = (lo + hi) / 2
            if self.decide(-200e-12, mid, mid, trim, vcm)[0] == 1:
                hi = mid
            else:
                lo = mid
        return (lo + hi) / 2


    def error_threshold(self, trim_data, trim_error, tap, vcm, steps=12):
        """Summer output at which the error slicer flips, with the summer
        driving the data and error slicers as in the lane, by bisection on
        the summer input."""
        body = (ROOT / "spice" / "rx_lane.sp").read_text() + \
            (ROOT / "benches" / "error_probe.cir").read_text()
        nodes = lambda value, width: " ".join("vdd" if b else "0" for b in bench.bits_of(value, width))
        body = body.replace("@TAP@", nodes(tap, 5)).replace("@TD@", nodes(trim_data, 8))
        body = body.replace("@TE@", nodes(trim_error, 8)).replace("@VCM@", f"{vcm:.4f}")

        def decide(vin):
            deck = spice.compose(body.replace("@VIN@", f"{vin:.6f}"), self.corner, [],
                                 title="error probe", header_text=self.header, cells=self.cells)
            fig = spice.run(deck, self.folder, f"error{self.runs}")
            self.runs += 1
            if "decision" not in fig or "summer_mv" not in fig:
                raise LaneError("error probe printed no decision")
            return int(fig["decision"]), fig["summer_mv"] * 1e-3

        lo, hi = -0.3, 0.3
        d_lo, v_lo = decide(lo)
        d_hi, v_hi = decide(hi)
        if d_lo != 0 or d_hi != 1:
            return None
        for _ in range(steps):
            mid = (lo + hi) / 2
            d, v = decide(mid)
            if d == 1:
                hi, v_hi = mid, v
            else:
                lo, v_lo = mid, v
        return (v_lo + v_hi) / 2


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


class Plan:
    """Bits, dither codes and launch instants of one lane segment."""

    def __init__(self, codes, logic_rise, segment=0, segments=1):
        self.segment = segment
        self.delay = channel_delay()
        steps = len(dither_chunk(segment, segments)) - 1
        # each segment compares its share of the bits and the words of its part
        # of the dither triangle, and holds two PRBS periods for its drift check
        self.min_compared = -(-MIN_COMPARED // segments)
        compared = self.compared = max(self.min_compared + 8, (steps + 2) * 16, DRIFT_BITS + 8)
        self.total_bits = SETTLE_BITS + compared + 24
        self.stop = TX_START + self.delay + self.total_bits * UI + TAIL
        self.pattern = np.roll(bench.pattern(self.total_bits + 127), -40 * segment)[:self.total_bits]
        self.centre = (codes["pi_data"] + SEPARATION) % bench.STEPS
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
        "xlane padp padn ci cib cq cqb",
        "+ " + " ".join(f"pid{i}" for i in range(7)),
        "+ " + " ".join(f"pix{i}" for i in range(7)),
        "+ ba0 ba1 ba2 bb0 bb1 bb2 tap0 tap1 tap2 tap3 tap4",
    ]
    lines += ["+ " + " ".join(f"t{s}{i}" for i in range(8)) for s in SLICERS]
    lines += ["+ cal pd rst"]
    lines += ["+ " + " ".join(f"{w}{i}" for i in range(8)) for w in WORD_NAMES]
    lines += ["+ clk_word clk_logic", "+ " + " ".join(f"vdd_{g}" for g in GROUPS) + " 0 rx_lane"]
    lines += ["* logic inputs on the word outputs"]
    lines += [f"cl{w}{i} {w}{i} 0 1f" for w in WORD_NAMES for i in range(8)]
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


def run_segment(header, cells, corner, codes, vdd, plan, rungs, folder):
    """Run one segment down the ladder of solver settings; returns the rung
    that finished and the number of runs that stopped on a step too small.
    Any other failure, or the last rung's, ends the bench."""
    for retries, rung in enumerate(rungs):
        deck = lane_deck(header, cells, corner, codes, vdd, plan, NUMERICS[rung])
        try:
            spice.run(deck, folder, "lane")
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


def ctle_common_mode(w):
    """Mean common mode of the CTLE output over the second half of the run."""
    t = w["time"]
    grid = np.linspace(0.5 * t[-1], t[-1], 4001)
    return float(np.mean(measure.sample(t, (vector(w, "c2p") + vector(w, "c2n")) / 2, grid)))


def check_launches(t, w, vdd, plan):
    """Every code launch must land while clk_logic is high, as the logic's own
    launch on its rising edge would."""
    logic = vector(w, "clk_logic")
    times = np.array([x for x in plan.launches[1:] if x < t[-1]])
    level = measure.sample(t, logic, times)
    late = times[level < 0.8 * vdd]
    if late.size:
        raise LaneError(f"{late.size} code launches land while clk_logic is low, first at {late[0]*1e9:.3f} ns")
    return times.size


def measure_lane(w, vdd, codes, plan, t_ap, e_threshold):
    t = w["time"]
    fig = {}
    inst, is_even = sampling_instants(t, w, vdd, t_ap)
    s0 = vector(w, "s0p") - vector(w, "s0n")
    s1 = vector(w, "s1p") - vector(w, "s1n")
    summer = np.where(is_even, measure.sample(t, s0, inst), measure.sample(t, s1, inst))

    # analog decisions aligned to the sent bits
    analog = (summer > 0).astype(np.int8)
    lag_a, _, _ = measure.align(analog, plan.pattern, SETTLE_BITS, plan.min_compared,
                                times=inst, sent_start=TX_START)
    index = np.arange(inst.size) - lag_a
    keep = (index >= SETTLE_BITS) & (index < plan.pattern.size)
    k_inst, k_even, k_summer = inst[keep], is_even[keep], summer[keep]
    sent = plan.pattern[index[keep]]

    # eye height at the summer outputs, the worse summer
    heights = [measure.eye_height(k_summer[m], sent[m]) for m in (k_even, ~k_even)]
    fig["sch_eye_mv"] = 1e3 * measure.worst(heights)
    fig["sch_eye_even_mv"] = 1e3 * heights[0]
    fig["sch_eye_odd_mv"] = 1e3 * heights[1]
    fig["sch_ones_median_mv"] = 1e3 * float(np.median(k_summer[sent == 1]))

    # sampling instant against the eye centre
    scans = [measure.eye_centre(t, sig, k_inst[m], sent[m])
             for m, sig in ((k_even, s0), (~k_even, s1))]
    offsets = [c for c, _ in scans]
    signed = float(np.mean(offsets)) / STEP
    fig["sch_phase_offset_steps"] = abs(signed)
    fig["sch_phase_offset_signed_steps"] = signed

    # summer mean from the first to the last compared bit
    shift = measure.drift(t, (s0 + s1) / 2, k_inst[0], k_inst[-1], DRIFT_BITS // 2 * UI)
    fig["sch_summer_drift_mv"] = 1e3 * shift

    # words, read mid-word on clk_word rising
    strobes = measure.crossings(t, vector(w, "clk_word"), vdd / 2)
    strobes = strobes[(strobes > RESET_RELEASE + 1.5e-9) & (strobes < t[-1] - 0.1e-9)]
    words = {n: measure.word_stream(t, [vector(w, f"{n}{i}") for i in range(8)], strobes, vdd)
             for n in WORD_NAMES}
    data = words["data"]
    _, errors, compared = measure.align(data, plan.pattern, SETTLE_BITS, plan.min_compared,
                                        times=np.repeat(strobes, 8), sent_start=TX_START)
    fig["sch_prbs_errors"] = errors
    fig["sch_prbs_bits"] = compared

    # word bit i against analog decision i + shift
    # only decisions on sent bits after settling take part
    first, end = lag_a + SETTLE_BITS, min(lag_a + plan.pattern.size, inst.size - 1)
    shift_w, _, _ = measure.align(data, analog[:end], first, plan.min_compared, max_fraction=0.05)
    pos = np.arange(data.size) - shift_w
    valid = (pos >= max(first, 0)) & (pos < end)
    pos = pos[valid]
    at, even_at = inst[pos], is_even[pos]

    # error words against the summer level less the error slicer threshold
    err_ref = np.where(even_at,
                       measure.decided(t, s0, at, e_threshold, GUARD_TIME, GUARD_VOLTS_ERR),
                       measure.decided(t, s1, at, e_threshold, GUARD_TIME, GUARD_VOLTS_ERR))
    fig["sch_err_mismatches"], fig["sch_err_checked"] = \
        measure.compare_decided(words["err"][valid], err_ref)

    # edge words against the CTLE output at the edge instants
    x_inst = np.sort(np.concatenate([measure.crossings(t, vector(w, "ckxp"), vdd / 2),
                                     measure.crossings(t, vector(w, "ckxn"), vdd / 2)])) + t_ap
    nxt = np.searchsorted(x_inst, at)
    following = inst[pos + 1]
    paired = nxt < x_inst.size
    paired[paired] &= x_inst[nxt[paired]] < following[paired]
    c2 = vector(w, "c2p") - vector(w, "c2n")
    edge_ref = np.full(at.size, -1, dtype=np.int8)
    edge_ref[paired] = measure.decided(t, c2, x_inst[nxt[paired]], 0.0, GUARD_TIME, GUARD_VOLTS)
    fig["sch_edge_mismatches"], fig["sch_edge_checked"] = \
        measure.compare_decided(words["edge"][valid], edge_ref)

    # bang-bang votes, over the run and at the two dither extremes
    early, late = measure.votes(data, words["edge"])
    fig["sch_edge_early_votes"], fig["sch_edge_late_votes"] = early, late
    fig["sch_dither_words"] = len([x for x in plan.launches[1:] if x < t[-1]])
    traces = {"t": t, "s0": s0, "s1": s1, "inst": k_inst, "even": k_even,
              "scans": [h for _, h in scans]}
    return fig, (k_inst[0], k_inst[-1]), traces


def energy(w, vdd, window):
    """Energy per bit of every block group, plus the power the bench clocks
    deliver into the interpolator inputs."""
    t = w["time"]
    fig = {}
    total = 0.0
    for g in GROUPS:
        e = 1e12 * measure.energy_per_bit(t, -vdd * w[f"i(vdd_{g})"], *window)
        fig[f"sch_energy_{g}_pj"] = e
        total += e
    clock = sum(w[f"v({c})"] * -w[f"i(v{c})"] for c in CLOCKS)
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
    offsets = np.arange(-40, 41)
    for heights, name in zip(traces["scans"], ("even", "odd")):
        scan.plot(offsets, 1e3 * heights, label=name)
    scan.axhline(50, color="r", lw=0.8, ls="--")
    scan.axvline(0, color="k", lw=0.8)
    scan.set_xlabel("sampling offset (ps)")
    scan.set_ylabel("eye height (mVppd)")
    scan.set_title("Margin scan", fontsize=9)
    scan.legend(fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def setting():
    """Corner, header, block netlists and run folder, from signoff or from arguments."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--standin", default="", help="blocks to take from spice/standin")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--skip-loop", action="store_true", help="leave out the DFE loop bench")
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
        header = spice.header(corner)
        standin = [b for b in args.standin.split(",") if b]
        cells = "".join((ROOT / "spice" / ("standin" if b in standin else "") / f"{b}.sp").read_text()
                        for b in spice.BLOCKS)
        folder = Path(args.folder or ROOT / "build" / "work" / "lane" / corner)
        vdd = spice.corners()[corner]["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, cells, folder, vdd, load_codes(args.codes), args


def cost_per_bit(cpu_seconds, bits):
    """CPU seconds of the lane segments per compared bit."""
    if bits <= 0 or not cpu_seconds > 0:
        raise LaneError(f"no lane cost: {cpu_seconds} s over {bits} bits")
    return cpu_seconds / bits


def combine(figures):
    """One set of lane figures from the segments: counts add, the eye and
    its margins take the worst segment, energy takes the mean."""
    out = {}
    for name in figures[0]:
        values = [f[name] for f in figures]
        if name in ("sch_eye_mv", "sch_eye_even_mv", "sch_eye_odd_mv"):
            out[name] = measure.worst(values)
        elif name in ("sch_phase_offset_steps", "sch_summer_drift_mv"):
            out[name] = max(values, key=abs)
        elif isinstance(values[0], (int, np.integer)):
            out[name] = int(sum(values))
        else:
            out[name] = float(np.mean(values))
    return out


def main():
    corner, header, cells, folder, vdd, codes, args = setting()
    if args.numerics == "ladder":
        rungs = LADDER[LADDER.index(FIRST_RUNG.get(corner, "1p5")):]
    else:
        rungs = (args.numerics,)
    numerics = NUMERICS[rungs[0]]
    start = os.times()
    probe = Probe(header, cells, corner, folder / "probe")
    t_ap = probe.aperture()
    loop_ps = None if args.skip_loop else dfe_loop(header, cells, corner, folder / "loop")

    # segments side by side, one ngspice thread each
    rise = logic_rise(header, cells, corner, vdd, codes["pi_data"], folder / "logic", numerics)
    segments = plans(codes, rise, args.segments)
    before = os.times()
    with ThreadPoolExecutor(max_workers=len(segments)) as pool:
        finished = list(pool.map(lambda k: run_segment(header, cells, corner, codes, vdd, segments[k], rungs,
                                                       folder / f"segment{k}"), range(len(segments))))
    after = os.times()
    lane_cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    raws = [spice.read_raw(folder / f"segment{k}" / "lane.raw") for k in range(len(segments))]

    # error slicer threshold at the CTLE's own common mode
    e_words = {trim_word(codes, "e0"), trim_word(codes, "e1")}
    if len(e_words) != 1:
        raise LaneError("the two error slicers carry different trims; probe each")
    common = ctle_common_mode(raws[0])
    e_threshold = probe.error_threshold(trim_word(codes, "d0"), e_words.pop(), codes["tap"], common)
    if e_threshold is None:
        raise LaneError("the error slicer's trim puts its threshold outside the summer's range")

    figures = []
    for k, (w, plan) in enumerate(zip(raws, segments)):
        launches = check_launches(w["time"], w, vdd, plan)
        fig, window, traces = measure_lane(w, vdd, codes, plan, t_ap, e_threshold)
        fig.update(energy(w, vdd, window))
        fig["sch_code_launches"] = launches
        fig["sch_dither_steps"] = plan.steps
        figures.append(fig)
        if args.plot and k == 0:
            plot_eye(traces, corner, args.plot)
    fig = combine(figures)
    if loop_ps is not None:
        fig["sch_dfe_loop_ps"] = loop_ps
    fig["sch_aperture_ps"] = t_ap * 1e12
    fig["sch_error_threshold_mv"] = e_threshold * 1e3
    fig["sch_ctle_common_mode_mv"] = common * 1e3
    fig["sch_segments"] = len(figures)
    fig["sch_logic_rise_ps"] = rise * 1e12
    fig["sch_lane_cpu_s"] = lane_cpu
    fig["sch_cpu_s_per_bit"] = cost_per_bit(lane_cpu, fig["sch_prbs_bits"])
    fig["sch_lane_step_ps"] = max(NUMERICS[rung]["step"] for rung, _ in finished) * 1e12
    fig["sch_lane_retries"] = sum(retries for _, retries in finished)
    end = os.times()
    fig["sch_bench_cpu_s"] = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    for name in sorted(fig):
        value = fig[name]
        print(f"{name} = {value:d}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")

    failures = []
    if abs(fig["sch_summer_drift_mv"]) > DRIFT_LIMIT * 1e3:
        failures.append(f"summer mean drifts by {fig['sch_summer_drift_mv']:.2f} mV")
    if fig["sch_err_mismatches"]:
        failures.append(f"{fig['sch_err_mismatches']} error-word bits disagree with the summer")
    if fig["sch_edge_mismatches"]:
        failures.append(f"{fig['sch_edge_mismatches']} edge-word bits disagree with the CTLE output")
    if fig["sch_prbs_bits"] < MIN_COMPARED:
        failures.append(f"only {fig['sch_prbs_bits']} bits compared")
    if fig["sch_dither_steps"] < 2 * DITHER - len(figures) + 1:
        failures.append("the segments do not cover the whole dither triangle")
    for f in failures:
        print(f"lane: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SpiceError, measure.MeasureError, OSError, KeyError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
