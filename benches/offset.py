#!/usr/bin/env python3
# ==============================================================================
# offset.py -- slicer offsets before and after trim, every pair mismatched
# ==============================================================================
"""Offset bench.

Inside `signoff run` the corner header, the block netlists and the run
folder come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. By
hand: offset.py --corner tt [--folder F] [--wscale-dfe 2] [--chains N]
[--workers N].
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scipy import special  # noqa: E402

from rajolo import bench, characterise, ngshared, pulse, spice  # noqa: E402
from rajolo.measure import MeasureError  # noqa: E402

ROOT = spice.ROOT
RX_PKG = ROOT / "rtl" / "rx_pkg.sv"
OFFSET_CAL = ROOT / "rtl" / "offset_cal.sv"
PYTHON = sys.executable
CELLS = ["rx_term", "ctle_stage", "dfe_summer", "strongarm", "clk_buf", "deser"]

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SEED = 20251                       # mismatch draws, the same at every corner
CHAINS = 17                        # six slicers each
WORKERS = 1                        # decks run side by side, one thread each; CI fills its cores
CHAINS_A_DECK = 1                  # a deck runs as many rounds as its slowest chain

CYCLE = bench.CYCLE
CLOCK_FIRST_RISE = 20e-12
READ_AFTER = 85e-12                # decision read after its phase's bench edge starts
MAX_STEP = "1p"                    # 2 ps moved a threshold by 1.9 mV
STOP_TIME = 2e-6                   # far past the last stop; the run ends at a stop
PRIME_CYCLES = 1                   # the first edge primes the latches and is not read

RAW_SPAN = 0.256                   # +-V at code 0
RAW_SIGMA = 0.04                   # prior of an offset at code 0
RAW_RESOLUTION = 8e-3
COUPLING_BOUND = 0.05              # the two conditions of one slicer lie closer than this
COUPLING_SIGMA = 0.004             # spread of their difference, either sign with the dummy tap pair
RESOLUTION = 0.5e-3                # bracket width a measuring round ends with
SIGMAS = ((0, 0.3e-3), (3, 1.2e-3), (None, 5e-3))   # prior by codes from the nearest measured one
FAR_SIGMA = 0.15                   # of the curve's move from the nearest measured code, past 3 codes
SPAN_SIGMAS = 4                    # bracket half width in prior sigmas
GAIN_SPAN = 0.03                   # table voltage two anchors must span to fix a gain
GAIN_LIMITS = (0.8, 1.25)          # instance trim gain against the table
# Instance gain against the table until two anchors fix one: the median of
# the chains' own, 0.78 to 0.85 for data and error slicers and 0.91 to 0.96
# for edge slicers at tt, ss, ff and ss with doubled wires
FIRST_GAIN = {"data": 0.8, "edge": 0.9}
GROWTHS = 4                        # widenings of a bracket whose threshold lies outside
PUSHES = 3                         # decisions in a row one way before the prior is dropped
FORCE_MARGIN = 0.01               # test level past a known threshold that sets a decision
PHASE_CYCLES = 90                  # cycle limit of one measuring phase
UNRESOLVED = 0.02                  # op and on closer than this at the read: no decision
LATE_STEP = 5e-12                  # a latch unresolved at its read is read again this much later
LATE_READS = 3                     # and this often, well before its clock falls (110 ps at ff)
FORCE_OHMS = 100                   # ties a trim network node to its settled level
OPEN_OHMS = 1e15                   # the same tie released
SETTLE_PASSES = 4
SETTLE_PAIR = 0.1e-3               # ap - an off its settled level, mean of the next cycle
SETTLE_NODE = 1.5e-3               # ap or an off its settled level
ROUNDS = 2                         # measuring rounds whose codes the search may still move
WORD_LIMIT = 40000                 # clk_logic words of one search

ONES_PRE = 2                       # cursors ahead of the main one in the ones level
ONES_POST_MIN = 12                 # fewest post-cursors the pulse record must hold
SUMMER_SPAN = 0.4                  # summer DC curves over +-0.4 V differential
SUMMER_DC_STEP = 2e-3

# offset_cal's slicer order, where each one sits in a 6 GHz cycle, its clock,
# the net that drives it and the data slicer whose decision shifts it
SLICERS = ("d0", "d1", "e0", "e1", "x0", "x1")
PHASE = {"d0": 0.0, "e0": 0.0, "x0": 0.25, "d1": 0.5, "e1": 0.5, "x1": 0.75}
CLOCK = {"d0": "ckdp", "e0": "ckdp", "d1": "ckdn", "e1": "ckdn", "x0": "ckxp", "x1": "ckxn"}
SOURCE = {"d0": "s0", "e0": "s0", "d1": "s1", "e1": "s1", "x0": "c2", "x1": "c2"}
OPPOSITE = {"d0": "d1", "e0": "d1", "d1": "d0", "e1": "d0"}

# Mismatched devices of one chain, by instance and dvt parameter. Each group
# is drawn for every chain before the next, so a group added at the end
# leaves the draws of the groups before it unchanged.
PAIRS = (
    ("c1", ("inp", "inn")),
    ("c2", ("inp", "inn")),
    ("s0", ("mp", "mn", "tp", "tn")),
    ("s1", ("mp", "mn", "tp", "tn")),
) + tuple((name, ("inp", "inn", "nxp", "nxn", "pxp", "pxn", "auxp", "auxn")) for name in SLICERS)
CTLE_TAILS = (
    ("c1", ("tailp", "tailn")),
    ("c2", ("tailp", "tailn")),
)
GROUPS = (PAIRS, CTLE_TAILS)
DEVICES = sum(len(pins) for group in GROUPS for _, pins in group)
SUBCIRCUIT = {"c1": "ctle_stage", "c2": "ctle_stage", "s0": "dfe_summer", "s1": "dfe_summer",
              **{name: "strongarm" for name in SLICERS}}


class OffsetError(RuntimeError):
    """A run or a measurement that cannot give its figure."""


# ------------------------------------------------------------------------------
# Corner parameters and mismatch draws
# ------------------------------------------------------------------------------
def header_param(header, name):
    """One numeric .param of a corner header."""
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header, re.M)
    if len(found) != 1:
        raise OffsetError(f"the corner header gives no single {name}")
    return float(found[0])


def vt_sigma(header):
    """The pair threshold sigma of the corner."""
    sigma = header_param(header, "vt_sigma")
    if not 0 < sigma < 0.1:
        raise OffsetError(f"vt_sigma of {sigma} V is not a threshold sigma")
    return sigma


def draws(sigma, chains, seed=SEED):
    """delvtrand of every mismatched device, chains x DEVICES. Each device
    takes sigma/sqrt(2), so a pair's difference has sigma."""
    if chains < 1:
        raise OffsetError("at least one chain is needed")
    rng = np.random.default_rng(seed)
    # Each group is drawn for at least the full bench's chains, so a short
    # run sees the same devices as the first chains of a full one.
    rows = max(chains, CHAINS)
    blocks = [rng.normal(0.0, sigma / math.sqrt(2), size=(rows, sum(len(pins) for _, pins in group)))
              for group in GROUPS]
    return np.hstack(blocks)[:chains]


def device_params(row):
    """Instance parameters of one chain, {instance: 'dvt_x=... ...'}."""
    row = np.asarray(row, dtype=float)
    if row.shape != (DEVICES,) or not np.all(np.isfinite(row)):
        raise OffsetError(f"a chain needs {DEVICES} finite draws")
    out, i = {}, 0
    for group in GROUPS:
        for name, pins in group:
            words = [f"dvt_{p}={row[i + j]:.6e}" for j, p in enumerate(pins)]
            out[name] = " ".join(filter(None, [out.get(name, "")] + words))
            i += len(pins)
    return out


def subcircuit_params(cells, name):
    """The dvt parameters a subcircuit declares on its .subckt line."""
    lines = cells.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            text = line
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            return sorted(re.findall(r"\b(dvt_\w+)\s*=", text))
    raise OffsetError(f"the blocks hold no {name} subcircuit")


def check_mismatch(cells):
    """Every dvt parameter of a chain's subcircuits gets a draw, and no draw
    names a parameter that a subcircuit lacks."""
    wanted = {}
    for group in GROUPS:
        for name, pins in group:
            wanted.setdefault(SUBCIRCUIT[name], {}).setdefault(name, set()).update(f"dvt_{p}" for p in pins)
    for block, instances in wanted.items():
        declared = set(subcircuit_params(cells, block))
        for name, given in instances.items():
            if given != declared:
                missing = sorted(declared - given) or sorted(given - declared)
                raise OffsetError(f"{name} ({block}): the draws and the subcircuit's dvt parameters "
                                  f"differ at {missing[0]}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise OffsetError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


LADDER_PORTS = ("inp", "inn", "vdd", "vss") + tuple(f"trim{i}" for i in range(8))


def ladder_network(cells, rscale):
    """Every resistor of the strongarm subcircuit (all of them belong to the
    trim network) as (name, node, node, ohms)."""
    m = re.search(r"^\.subckt\s+strongarm\b(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not m:
        raise OffsetError("the blocks hold no strongarm subcircuit")
    out = []
    for line in m.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("r"):
            continue
        value = re.fullmatch(r"\{\s*([^*}\s]+)\s*\*\s*rscale\s*\}", words[3]) if len(words) > 3 else None
        if not value:
            raise OffsetError(f"strongarm resistor {words[0]} has no value of the form {{R*rscale}}")
        out.append((words[0].lower(), words[1].lower(), words[2].lower(), spice_number(value.group(1)) * rscale))
    if not out:
        raise OffsetError("the strongarm subcircuit holds no trim resistors")
    return out


def ladder_nodes(network):
    return sorted({n for _, a, b, _ in network for n in (a, b)} - set(LADDER_PORTS))


def ladder_dc(network, fixed):
    """DC of the trim network's inner nodes with every port at a given
    level; a linear solve, because no device draws current from it."""
    inner = ladder_nodes(network)
    missing = [p for p in {n for _, a, b, _ in network for n in (a, b)} if p not in inner and p not in fixed]
    if missing:
        raise OffsetError(f"no level for trim network port {missing[0]}")
    index = {n: i for i, n in enumerate(inner)}
    g = np.zeros((len(inner), len(inner)))
    rhs = np.zeros(len(inner))
    for _, a, b, ohms in network:
        if ohms <= 0:
            raise OffsetError("a trim network resistor is not positive")
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            g[index[here], index[here]] += 1 / ohms
            if there in index:
                g[index[here], index[there]] -= 1 / ohms
            else:
                rhs[index[here]] += fixed[there] / ohms
    try:
        volts = np.linalg.solve(g, rhs)
    except np.linalg.LinAlgError as exc:
        raise OffsetError("the trim network has a floating node") from exc
    return dict(zip(inner, volts.tolist()))


def forced_levels(network, code, vdd, inp, inn):
    """Settled levels of the trim network and of the auxiliary pair's gates
    at a code: a positive code puts lad on an and vzero on ap, a negative
    one the reverse."""
    levels = trim_levels(code, vdd)
    fixed = {"inp": inp, "inn": inn, "vdd": vdd, "vss": 0.0}
    fixed.update({f"trim{i}": levels[i] for i in range(8)})
    out = ladder_dc(network, fixed)
    if "lad" not in out or "vzero" not in out:
        raise OffsetError("the trim network has no lad and vzero nodes")
    negative = code < 0
    out["ap"] = out["lad"] if negative else out["vzero"]
    out["an"] = out["vzero"] if negative else out["lad"]
    return out


def trim_levels(code, vdd):
    """Levels of the eight trim pins of a signed code, sign-magnitude."""
    word = bench.sign_magnitude(int(code))
    return [vdd * ((word >> i) & 1) for i in range(8)]


def code_nodes(value, width):
    return " ".join("vdd" if b else "0" for b in bench.bits_of(value, width))


def slicer_node(chain, name):
    return f"x{name}_{chain}"


WIRE = "{cwire*cscale}"
WIRE_DFE = "{cwire*cscale*wscale_dfe}"


def wires(chain, nets, value=WIRE):
    return [f"cw{net}_{chain} {net}_{chain} 0 {value}" for net in nets]


def chain_text(chain, row, boosts, pins, vdd, forced, codes=None):
    """One chain: termination, both CTLE stages with cal asserted, the even
    and odd summers at tap code 0, six slicers, two clock buffers and their
    loads, as in rx_lane. Each slicer input takes a test source split over
    its two legs, each trim pin its own source, and each node of the trim
    network a tie to a bench level that is open except while a new code
    settles."""
    k = chain
    dvt = device_params(row)
    lines = [
        f"* chain {k}",
        f"xterm_{k} pp_{k} pn_{k} vct_{k} vdd 0 rx_term",
        f"xc1_{k} pp_{k} pn_{k} c1p_{k} c1n_{k} {code_nodes(boosts[0], 3)} vdd 0 vct_{k} vdd 0 "
        f"ctle_stage {dvt['c1']}",
        f"xc2_{k} c1p_{k} c1n_{k} c2p_{k} c2n_{k} {code_nodes(boosts[1], 3)} 0 0 vct_{k} vdd 0 "
        f"ctle_stage {dvt['c2']}",
        f"xs0_{k} c2p_{k} c2n_{k} fd1p_{k} fd1n_{k} s0p_{k} s0n_{k} 0 0 0 0 0 0 vdd 0 "
        f"dfe_summer {dvt['s0']}",
        f"xs1_{k} c2p_{k} c2n_{k} fd0p_{k} fd0n_{k} s1p_{k} s1n_{k} 0 0 0 0 0 0 vdd 0 "
        f"dfe_summer {dvt['s1']}",
    ]
    for name in SLICERS:
        src = SOURCE[name]
        trims = " ".join(f"t{name}{i}_{k}" for i in range(8))
        lines += [
            f"vx{name}p_{k} i{name}p_{k} {src}p_{k} dc 0",
            f"vx{name}n_{k} i{name}n_{k} {src}n_{k} dc 0",
            f"{slicer_node(k, name)} i{name}p_{k} i{name}n_{k} {CLOCK[name]}_{k} f{name}p_{k} f{name}n_{k} "
            f"q{name}_{k} q{name}b_{k} {trims} vdd 0 strongarm {dvt[name]}",
            f"cq{name}_{k} q{name}_{k} 0 {{1f*cscale}}",
        ]
        levels = trim_levels(codes[name] if codes else 0, vdd)
        lines += [f"vt{name}{i}_{k} t{name}{i}_{k} 0 dc {levels[i]:.6g}" for i in range(8)]
        for node in forced:
            lines += [f"rf{name}{node}_{k} {slicer_node(k, name)}.{node} f{name}{node}_{k} {OPEN_OHMS:g}",
                      f"vf{name}{node}_{k} f{name}{node}_{k} 0 dc 0"]
    lines += [
        "* wire on the nets between blocks, as in rx_lane",
        *wires(k, ("pp", "pn", "vct", "c1p", "c1n", "c2p", "c2n")),
        *wires(k, ("s0p", "s0n", "s1p", "s1n", "fd0p", "fd0n", "fd1p", "fd1n"), WIRE_DFE),
        *wires(k, [f"f{n}{leg}" for n in SLICERS if not n.startswith("d") for leg in ("p", "n")]),
        *wires(k, [f"q{n}{leg}" for n in SLICERS for leg in ("", "b")]),
        *wires(k, ("ci", "cib", "cq", "cqb", "ckdp", "ckdn", "ckxp", "ckxn", "clkd", "clkdb", "clkx", "clkxb")),
    ]
    lines += [
        f"rci_{k} ci ci_{k} {bench.SOURCE_OHMS}",
        f"rcib_{k} cib cib_{k} {bench.SOURCE_OHMS}",
        f"rcq_{k} cq cq_{k} {bench.SOURCE_OHMS}",
        f"rcqb_{k} cqb cqb_{k} {bench.SOURCE_OHMS}",
        f"xckd_{k} ci_{k} cib_{k} ckdp_{k} ckdn_{k} clkd_{k} clkdb_{k} vdd vdd 0 clk_buf",
        f"xckx_{k} cq_{k} cqb_{k} ckxp_{k} ckxn_{k} clkx_{k} clkxb_{k} vdd vdd 0 clk_buf",
        f"cclkd_{k} clkd_{k} 0 {pins['c_clkd']:.4e}",
        f"cclkdb_{k} clkdb_{k} 0 {pins['c_clkdb']:.4e}",
        f"cclkx_{k} clkx_{k} 0 {pins['c_clkx']:.4e}",
        f"cclkxb_{k} clkxb_{k} 0 {pins['c_clkxb']:.4e}",
        f"cdumxp_{k} ckxp_{k} 0 {{cslicer_clk*cscale}}",
        f"cdumxn_{k} ckxn_{k} 0 {{cslicer_clk*cscale}}",
    ]
    return "\n".join(lines) + "\n"


def clock_text(vdd):
    """6 GHz I, Q, Ib, Qb with the bench's 20 ps (10-90 %) edges; each chain
    takes them through its own 50 ohm. Each is a B source reading one period
    of the trapezoid at the time modulo the cycle, which sets none of the
    breakpoints that a PULSE source would at its sixteen corners a cycle."""
    lines = ["* bench quadrature clocks"]
    high = CYCLE / 2 - bench.EDGE
    period = [(0.0, 0.0), (bench.EDGE, 1.0), (bench.EDGE + high, 1.0), (2 * bench.EDGE + high, 0.0), (CYCLE, 0.0)]
    for name, delay in (("ci", 0.0), ("cq", CYCLE / 4), ("cib", CYCLE / 2), ("cqb", 3 * CYCLE / 4)):
        t0 = CLOCK_FIRST_RISE + delay
        phase = f"(time-{t0:.9e})-{CYCLE:.9e}*floor((time-{t0:.9e})/{CYCLE:.9e})"
        lines.append(f"b{name} {name} 0 v={{time < {t0:.9e} ? 0 : {bench.table_text(period, vdd, argument=phase)}}}")
    return "\n".join(lines) + "\n"


# Source stepping alone reaches the operating point of a chain in about 70
# iterations, where plain Newton always fails and gmin stepping took 1,700 to
# 2,700. It leaves the tap latches and the clock buffer's cross-couple
# balanced, which the priming cycle resolves. The trim tables' decks take it
# too, because their tries gave the same rows either way.
OP_OPTIONS = ".options noopiter gminsteps=0\n"


def deck_text(chains, rows, boosts, pins, vdd, corner, header, cells, forced, codes=None):
    """Whole deck of some chains. rx_lane.sp comes first for its slicer
    clock-pin parameter."""
    body = "vsup vdd 0 {vdd}\n" + clock_text(vdd) + OP_OPTIONS
    body += "".join(chain_text(k, rows[i], boosts, pins, vdd, forced, codes[k] if codes else None)
                    for i, k in enumerate(chains))
    lane = (ROOT / "spice" / "rx_lane.sp").read_text()
    return spice.compose(lane + body, corner, [], title="offset chains", header_text=header, cells=cells)


def read_time(phase, cycle):
    return CLOCK_FIRST_RISE + (cycle + phase) * CYCLE + READ_AFTER


# ------------------------------------------------------------------------------
# Threshold measurement
# ------------------------------------------------------------------------------
class Bisection:
    """A slicer threshold narrowed by one decision a step.

    A decision of one at a test level puts the threshold below it. Each
    probe splits the bracket at the median of a normal prior cut to the
    bracket (the midpoint without one), and the bisection is done once the
    bracket is no wider than the resolution. A bound that no decision has
    confirmed is only a guess, so once PUSHES decisions in a row have moved
    the bracket the same way, the prior is dropped and an open bound on that
    side is tested itself. A bracket
    whose threshold lies outside is widened, by its first span and then by
    twice the last widening, its new bound tested at once, and bisected again
    without the prior.
    """

    def __init__(self, low, high, resolution, centre=None, sigma=None, growths=GROWTHS, pushes=PUSHES):
        if not (math.isfinite(low) and math.isfinite(high) and low < high and resolution > 0):
            raise OffsetError("a bracket needs low < high and a positive resolution")
        self.low, self.high, self.span = float(low), float(high), float(high - low)
        self.resolution, self.growths, self.limit = resolution, growths, pushes
        self.confirmed = [False, False]
        self.steps = 0
        self.pushes, self.toward = 0, None
        self.prior(centre, sigma)

    @classmethod
    def known(cls, value, width):
        """A threshold measured before, kept as it is."""
        cut = cls(value - width / 2, value + width / 2, width)
        cut.confirmed = [True, True]
        return cut

    def prior(self, centre, sigma):
        if sigma is not None and not (sigma > 0 and math.isfinite(centre)):
            raise OffsetError("a prior needs a finite centre and a positive sigma")
        self.centre, self.sigma = centre, sigma

    def probe(self):
        edge = self.open_edge()
        if edge is not None:
            return edge
        middle = (self.low + self.high) / 2
        if self.sigma is None:
            return middle
        a = special.ndtr((self.low - self.centre) / self.sigma)
        b = special.ndtr((self.high - self.centre) / self.sigma)
        if not b - a > 1e-9:
            return middle
        level = self.centre + self.sigma * float(special.ndtri((a + b) / 2))
        edge = 0.05 * (self.high - self.low)
        return min(max(level, self.low + edge), self.high - edge)

    def open_edge(self):
        """The open bound, once the decisions keep pushing toward it."""
        if self.limit is None or self.confirmed[0] == self.confirmed[1] or self.pushes < self.limit:
            return None
        return self.high if self.confirmed[0] else self.low

    def done(self):
        return all(self.confirmed) and self.high - self.low <= self.resolution * (1 + 1e-9)

    def need(self):
        """Decisions still wanted, as far as the width tells."""
        if self.done():
            return 0
        return max(1, math.ceil(math.log2(max(self.high - self.low, self.resolution) / self.resolution)))

    def bound(self, low=None, high=None):
        """Narrow the bracket from what another bisection showed."""
        if low is not None and self.low < low < self.high:
            self.low, self.confirmed[0] = low, True
        if high is not None and self.low < high < self.high:
            self.high, self.confirmed[1] = high, True

    def take(self, level, one):
        if not self.low <= level <= self.high:
            raise OffsetError(f"test level {level:.6g} V lies outside its bracket")
        if one:
            self.high, self.confirmed[1] = level, True
        else:
            self.low, self.confirmed[0] = level, True
        self.steps += 1
        self.pushes = self.pushes + 1 if self.toward == one else 1
        self.toward = one
        if self.limit is not None and self.pushes >= self.limit:
            self.sigma = None
        if self.high - self.low <= self.resolution * (1 + 1e-9) and not all(self.confirmed):
            if self.growths <= 0:
                raise OffsetError("threshold outside every widened bracket")
            self.growths -= 1
            if not self.confirmed[0]:
                self.low -= self.span
            else:
                self.high += self.span
            self.span *= 2
            self.sigma = None
            self.pushes = self.limit or 0

    def value(self):
        if not self.done():
            raise OffsetError("threshold not bracketed")
        return (self.low + self.high) / 2

    def width(self):
        return self.high - self.low


class ChainPlan:
    """Bisections of one chain's slicers in a shared stream of decisions.

    A data or error slicer's threshold moves with the last decision of the
    opposite data slicer (through the other summer's tap pair), so it keeps
    one bisection for each of that slicer's decisions and every step goes to
    the one the slicer is about to see. A data slicer whose own bisection for
    its present condition is complete sets its decision instead, with a test
    level FORCE_MARGIN beyond that threshold, to the state the opposite side
    still needs. An edge slicer's threshold keeps one bisection. A finished
    condition that nothing else needs is parked at 0 V, or clear of its
    threshold, so that its decisions stay constant for the rest.
    """

    def __init__(self, brackets, margin=FORCE_MARGIN, coupled=False):
        self.cuts = {}
        for name in SLICERS:
            states = (None,) if name.startswith("x") else (0, 1)
            for state in states:
                if (name, state) not in brackets:
                    raise OffsetError(f"no bracket for {name} state {state}")
                given = brackets[(name, state)]
                self.cuts[(name, state)] = given if isinstance(given, Bisection) else Bisection(*given)
        self.margin = margin
        self.coupled = coupled
        self.levels = {name: 0.0 for name in SLICERS}
        self.pending = {}
        self.targets = {}
        self.last = {}
        self.enabled = False

    def need(self, key):
        return self.cuts[key].need()

    def void_beside(self, late):
        """Drop the steps of the slicers that decided beside a latch read
        late, because its slow regeneration kicks the input they share."""
        for name in late:
            for other in SLICERS:
                if other != name and PHASE[other] == PHASE[name]:
                    self.pending.pop(other, None)
                    self.targets.pop(other, None)

    def void_after(self, late):
        """Drop the next steps of the slicers that a data slicer read late
        conditions, because its tap was still moving when they sampled."""
        for name in late:
            if name in ("d0", "d1"):
                for other in (OPPOSITE[name], "e" + OPPOSITE[name][1]):
                    self.pending.pop(other, None)
                    self.targets.pop(other, None)

    def done(self):
        return all(cut.done() for cut in self.cuts.values())

    def observe(self, decisions):
        for name, one in decisions.items():
            target = self.targets.pop(name, None)
            if target is not None and int(bool(one)) != target:
                raise OffsetError(f"{name}: a decision set {self.margin * 1e3:g} mV past its measured "
                                  f"threshold came out the other way")
            key = self.pending.pop(name, None)
            if key is not None:
                level = self.levels[name]
                cut = self.cuts[key]
                cut.take(level, bool(one))
                if self.coupled and key[1] is not None:
                    other = self.cuts[(name, 1 - key[1])]
                    if one:
                        other.bound(high=level + COUPLING_BOUND)
                    else:
                        other.bound(low=level - COUPLING_BOUND)
                    if cut.done() and not other.done() and other.steps == 0:
                        other.prior(cut.value(), COUPLING_SIGMA)
            self.last[name] = int(bool(one))

    def assign(self, phase):
        """Test levels to set now: the edge slicer read at this phase, and
        the data and error slicers that decide half a cycle later."""
        if not self.enabled:
            return {}
        out = {}
        for name in SLICERS:
            if name.startswith("x") and PHASE[name] == phase:
                cut = self.cuts[(name, None)]
                if cut.need():
                    out[name] = cut.probe()
                    self.pending[name] = (name, None)
                else:
                    out[name] = self.park(cut)
        later = (phase + 0.5) % 1.0
        data = [n for n in ("d0", "d1") if PHASE[n] == later]
        for name in data:
            error = "e" + name[1]
            other = OPPOSITE[name]
            state = self.last.get(other)
            if state is None:
                raise OffsetError(f"no decision of {other} to condition {name} on")
            other_error = "e" + other[1]
            wanted = {s: self.need((other, s)) + self.need((other_error, s)) for s in (0, 1)}
            own = self.cuts[(name, state)]
            if own.done() and any(wanted.values()):
                target = 1 if wanted[1] > wanted[0] else 0
                out[name] = own.value() + (self.margin if target else -self.margin)
                self.pending.pop(name, None)
                self.targets[name] = target
            elif own.done():
                out[name] = self.park(own)
                self.pending.pop(name, None)
                self.targets.pop(name, None)
            else:
                out[name] = own.probe()
                self.pending[name] = (name, state)
                self.targets.pop(name, None)
            cut = self.cuts[(error, state)]
            if cut.done():
                out[error] = self.park(cut)
                self.pending.pop(error, None)
            else:
                out[error] = cut.probe()
                self.pending[error] = (error, state)
        self.levels.update(out)
        return out

    def park(self, cut):
        """Test level of a finished condition: 0 V, or the margin past the
        threshold on the side of 0 V where 0 V lies nearer than that. A
        finished bisection that kept probing closed in on its threshold
        until the latch was left metastable at its read."""
        value = cut.value()
        if abs(value) >= self.margin:
            return 0.0
        return value + self.margin if value < 0 else value - self.margin

    def results(self):
        out = {f"{name}|{'' if state is None else state}": [cut.value(), cut.width()]
               for (name, state), cut in self.cuts.items()}
        if self.coupled:
            for name in SLICERS:
                if not name.startswith("x") and \
                        abs(out[f"{name}|0"][0] - out[f"{name}|1"][0]) > COUPLING_BOUND / 2:
                    raise OffsetError(f"{name}: its two conditions lie further apart than "
                                      f"the bound that their bisections share")
        return out


# ------------------------------------------------------------------------------
# Threshold against trim code
# ------------------------------------------------------------------------------
def threshold_curve(anchors, table, first_gain=1.0):
    """Threshold of an instance at every code -127..127 from its measured
    (code, threshold) anchors and the characterised table. Between anchors
    the threshold follows the table's voltage linearly. Past the outer
    anchors it keeps the gain of the nearest segment once that spans
    GAIN_SPAN of table voltage, held to GAIN_LIMITS, and first_gain of the
    table's before, because anchors a few codes apart fix no gain."""
    table = np.asarray(table, dtype=float)
    if table.shape != (255,) or not np.all(np.isfinite(table)) or np.any(np.diff(table) <= 0):
        raise OffsetError("the trim table must rise over codes -127..127")
    if not anchors:
        raise OffsetError("no measured threshold to anchor the curve")
    points = {}
    for code, value in anchors:
        code = int(code)
        if not -127 <= code <= 127 or not math.isfinite(value):
            raise OffsetError(f"anchor {code}, {value} is out of range")
        points[code] = float(value)
    codes = sorted(points)
    t = np.array([table[c + 127] for c in codes])
    v = np.array([points[c] for c in codes])

    def gain(i, j):
        if abs(t[j] - t[i]) < GAIN_SPAN:
            return first_gain
        return float(np.clip((v[j] - v[i]) / (t[j] - t[i]), *GAIN_LIMITS))

    low = gain(0, 1) if len(codes) > 1 else first_gain
    high = gain(-2, -1) if len(codes) > 1 else first_gain
    curve = np.interp(table, t, v)
    curve = np.where(table < t[0], v[0] + low * (table - t[0]), curve)
    return np.where(table > t[-1], v[-1] + high * (table - t[-1]), curve)


def decision_tables(curves):
    """Decision of each slicer (1 when its threshold is below 0 V) against
    code and the opposite data slicer's last decision."""
    out = {}
    for name in SLICERS:
        for state in (0, 1):
            curve = curves[(name, None if name.startswith("x") else state)]
            out[(name, state)] = (np.asarray(curve) < 0).astype(int)
    return out


# ------------------------------------------------------------------------------
# Trim search on rtl/offset_cal.sv
# ------------------------------------------------------------------------------
SEARCH_BENCH = r"""// ==============================================================================
// offset_search.sv -- offset_cal on tabulated decisions, written by offset.py
// ==============================================================================
module offset_search;
  import rx_pkg::*;

  localparam int CODES   = 256;
  localparam int ENTRIES = SLICERS * 2 * CODES;

  logic                    clk = 1'b0;
  logic                    reset = 1'b1;
  logic                    start = 1'b0;
  logic [15:0]             data = '0;
  logic [15:0]             edges = '0;
  logic [15:0]             errors = '0;
  logic [SLICERS-1:0][7:0] codes;
  logic [SLICERS-1:0]      range_end;
  logic                    done;
  logic [15:0]             dwell = DWELL_RESET;
  logic [15:0]             window = CAL_WINDOW_RESET;
  logic                    table_bits [0:ENTRIES];
  logic                    last_odd;
  logic                    last_even;
  string                   prefix;
  int                      chains;
  int                      words;

  offset_cal calibration (
    .clk        (clk),
    .reset      (reset),
    .start      (start),
    .data       (data),
    .edges      (edges),
    .errors     (errors),
    .dwell      (dwell),
    .window     (window),
    .force_on   ('0),
    .force_trim ('0),
    .codes      (codes),
    .done       (done),
    .range_end  (range_end)
  );

  function automatic logic decide(int slicer, logic state, logic [7:0] code);
    return table_bits[(slicer * 2 + int'(state)) * CODES + int'(code)];
  endfunction

  // Words of the six slicers, bit 0 earliest: d0 and e0 see the odd data
  // slicer's previous decision, d1 and e1 the even one's present decision
  task automatic build_word();
    logic even, odd;
    for (int i = 0; i < 8; i++) begin
      even = decide(0, last_odd, codes[0]);
      errors[2 * i] = decide(2, last_odd, codes[2]);
      odd = decide(1, even, codes[1]);
      errors[2 * i + 1] = decide(3, even, codes[3]);
      edges[2 * i] = decide(4, 1'b0, codes[4]);
      edges[2 * i + 1] = decide(5, 1'b0, codes[5]);
      data[2 * i] = even;
      data[2 * i + 1] = odd;
      last_odd = odd;
      last_even = even;
    end
  endtask

  initial begin
    if (!$value$plusargs("prefix=%s", prefix) || !$value$plusargs("chains=%d", chains))
      $fatal(1, "offset_search needs +prefix= and +chains=");
    $display("registers %0d %0d", dwell, window);
    for (int chain = 0; chain < chains; chain++) begin
      $readmemb($sformatf("%s%0d.mem", prefix, chain), table_bits);
      if ($isunknown(table_bits[ENTRIES]) || $isunknown(table_bits[0]))
        $fatal(1, "decision table of chain %0d is incomplete", chain);
      last_odd = table_bits[ENTRIES];
      reset = 1'b1;
      start = 1'b0;
      words = 0;
      #2 reset = 1'b0;
      #2 start = 1'b1;
      build_word();
      #2 clk = 1'b1;
      #2 clk = 1'b0;
      start = 1'b0;
      while (!done && words < @WORD_LIMIT@) begin
        build_word();
        #2 clk = 1'b1;
        #2 clk = 1'b0;
        words++;
      end
      $display("search %0d %0d %0d %0d %0d %0d %0d %0d %0d %b %0d %0d", chain, words, done,
               $signed(codes[0]), $signed(codes[1]), $signed(codes[2]), $signed(codes[3]),
               $signed(codes[4]), $signed(codes[5]), range_end, last_even, last_odd);
    end
    $finish;
  end
endmodule
"""

def register_resets(path=RX_PKG):
    """DWELL_RESET and CAL_WINDOW_RESET of the logic package."""
    text = Path(path).read_text()
    values = []
    for name in ("DWELL_RESET", "CAL_WINDOW_RESET"):
        found = re.findall(rf"localparam\s+logic\s*\[15:0\]\s*{name}\s*=\s*16'd(\d+)\s*;", text)
        if len(found) != 1:
            raise OffsetError(f"{path}: no single 16-bit {name}")
        values.append(int(found[0]))
    return tuple(values)


KNOWN_NOTICE = re.compile(r"sorry: constant selects in always_\* processes")


def compile_search(folder):
    """Icarus image of offset_cal with the table bench."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise OffsetError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "offset_search.sv"
    source.write_text(SEARCH_BENCH.replace("@WORD_LIMIT@", str(WORD_LIMIT)))
    image = folder / "offset_search.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-gsupported-assertions", "-s", "offset_search",
                            "-o", str(image), str(RX_PKG), str(OFFSET_CAL), str(source)],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    notices = [line for line in build.stderr.splitlines() if line.strip() and not KNOWN_NOTICE.search(line)]
    if build.returncode != 0 or not image.is_file() or notices:
        raise OffsetError("iverilog failed on the search bench: " + " / ".join(notices[:5]))
    return image


def table_file(path, tables, initial_odd):
    """One chain's decisions: slicer, then opposite decision, then the code
    as an 8-bit two's complement index; last entry the odd data slicer's
    decision before the search starts."""
    bits = []
    for index, name in enumerate(SLICERS):
        for state in (0, 1):
            column = tables[(name, state)]
            row = ["0"] * 256
            for code in range(-127, 128):
                row[code & 0xFF] = str(int(column[code + 127]))
            row[0x80] = row[0x81]
            bits += row
    bits.append(str(int(initial_odd)))
    Path(path).write_text("\n".join(bits) + "\n")


def parse_search(text, chains):
    """Rows of the search bench, one a chain; fails on a missing, repeated,
    unfinished or garbled row and on any error the simulator printed."""
    for line in text.splitlines():
        if re.search(r"\berror\b|fatal|assert", line, re.I):
            raise OffsetError(f"search bench: {line.strip()}")
    registers = [line.split()[1:] for line in text.splitlines() if line.startswith("registers ")]
    if registers != [[str(v) for v in register_resets()]]:
        raise OffsetError(f"the search ran with dwell and window {registers}, not the reset values")
    out = {}
    for line in text.splitlines():
        if not line.startswith("search "):
            continue
        words = line.split()
        if len(words) != 13 or not re.fullmatch(r"[01]{6}", words[10]):
            raise OffsetError(f"garbled search row: {line.strip()}")
        chain = int(words[1])
        if chain in out:
            raise OffsetError(f"search row of chain {chain} given twice")
        if words[3] != "1":
            raise OffsetError(f"the search of chain {chain} did not stop within {words[2]} words")
        flags = words[10][::-1]
        out[chain] = {"words": int(words[2]), "codes": [int(w) for w in words[4:10]],
                      "range_end": [int(f) for f in flags], "end_even": int(words[11]),
                      "end_odd": int(words[12])}
    missing = [c for c in range(chains) if c not in out]
    if missing:
        raise OffsetError(f"no search row for chain {missing[0]}")
    return out


def run_search(image, folder, chain_tables, initial_odd):
    """offset_cal over each chain's decision tables; returns its rows by
    position in chain_tables."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = Path(image).resolve()
    if not image.is_file():
        raise OffsetError(f"no search image {image}")
    for i, tables in enumerate(chain_tables):
        table_file(folder / f"chain_{i}.mem", tables, initial_odd[i])
    run = subprocess.run(["vvp", "-n", str(image), f"+prefix={folder}/chain_", f"+chains={len(chain_tables)}"],
                         capture_output=True, text=True, cwd=folder)
    text = run.stdout + run.stderr
    (folder / "search.log").write_text(text)
    if run.returncode != 0:
        raise OffsetError(f"the search bench exited with {run.returncode}")
    return parse_search(text, len(chain_tables))


# ------------------------------------------------------------------------------
# Worker: one deck driven through libngspice
# ------------------------------------------------------------------------------
class Stream:
    """A deck's transient, paused at every read of a slicer phase."""

    PHASES = (0.0, 0.25, 0.5, 0.75)

    def __init__(self, shared, chains, vdd):
        self.shared, self.chains, self.vdd = shared, chains, vdd
        self.events, self.started = 0, False
        self.levels = {(k, name): 0.0 for k in chains for name in SLICERS}
        self.last = {k: {} for k in chains}
        self.late = set()
        self.late_reads = 0
        self.ripple = {}
        self.settle_passes = []
        self.settle_errors = []

    @property
    def cycles_run(self):
        return self.events / len(self.PHASES)

    def step(self):
        """Run to the next read and return its phase and decisions."""
        cycle, index = divmod(self.events, len(self.PHASES))
        phase = self.PHASES[index]
        when = read_time(phase, cycle)
        self.shared.command("delete all")
        self.shared.command(f"stop when time = {when:.9e}")
        if self.started:
            self.shared.command("resume")
        else:
            self.shared.command(f"tran 1p {STOP_TIME:.3e} 0 {MAX_STEP}")
            self.started = True
        self.check_time(when)
        self.events += 1
        return phase, self.decisions(phase, when)

    def check_time(self, when):
        got = self.shared.last("time")
        if abs(got - when) > 0.05e-12:
            raise OffsetError(f"the transient paused at {got:.6e} s, not at {when:.6e} s")

    def advance(self, when):
        self.shared.command("delete all")
        self.shared.command(f"stop when time = {when:.9e}")
        self.shared.command("resume")
        self.check_time(when)

    def decisions(self, phase, when=None):
        """Decisions of the slicers read at this phase. A test level within
        microvolts of a threshold leaves the latch metastable at its read,
        so an unresolved one is read again a little later while its clock
        is still high, and is listed in late; one still unresolved after
        LATE_READS fails the chain."""
        out = {k: {} for k in self.chains}
        waiting = [(k, name) for k in self.chains for name in SLICERS if PHASE[name] == phase]
        self.late = set()
        for attempt in range(LATE_READS + 1):
            unresolved = []
            for k, name in waiting:
                node = slicer_node(k, name)
                op, on = self.shared.last(f"v({node}.op)"), self.shared.last(f"v({node}.on)")
                if abs(op - on) < UNRESOLVED:
                    unresolved.append((k, name, op, on))
                    continue
                out[k][name] = int(op < on)
                if attempt:
                    self.late.add((k, name))
                    self.late_reads += 1
            if not unresolved:
                break
            k, name, op, on = unresolved[0]
            if when is None or attempt == LATE_READS:
                raise OffsetError(f"chain {k} {name}: latch unresolved at its read ({op:.3f} V, {on:.3f} V)")
            self.advance(when + (attempt + 1) * LATE_STEP)
            waiting = [(k, name) for k, name, _, _ in unresolved]
        for k in self.chains:
            self.last[k].update(out[k])
        return out

    def idle(self, cycles):
        for _ in range(int(cycles * len(self.PHASES))):
            self.step()

    def set_level(self, chain, name, level):
        if self.levels[(chain, name)] == level:
            return
        self.shared.command(f"alter vx{name}p_{chain} dc = {level / 2:.9e}")
        self.shared.command(f"alter vx{name}n_{chain} dc = {-level / 2:.9e}")
        self.levels[(chain, name)] = level

    def set_codes(self, codes):
        for (k, name), code in codes.items():
            for bit, level in enumerate(trim_levels(code, self.vdd)):
                self.shared.command(f"alter vt{name}{bit}_{k} dc = {level:.6g}")

    def window(self, start=None):
        """Time points of one cycle, ending now or starting at start."""
        time = np.array(self.shared.vector("time"))
        keep = (time >= time[-1] - CYCLE) if start is None else (time >= start) & (time <= start + CYCLE)
        if np.count_nonzero(keep) < 10:
            raise OffsetError("too few points in a cycle to average")
        return time, keep

    def mean(self, vector, start=None):
        """Mean of a vector over the last cycle, or over the cycle from start."""
        time, keep = self.window(start)
        v = np.array(self.shared.vector(vector))
        return float(np.trapezoid(v[keep], time[keep]) / (time[keep][-1] - time[keep][0]))

    def mean_input(self, chain, name):
        return [self.mean(f"v(i{name}{leg}_{chain})") for leg in ("p", "n")]

    def force(self, codes, network):
        """Tie the trim network of every slicer to its settled levels at the
        new codes and release it at the next read half a cycle after the
        slicer's own phase, while it is in reset; this stands for
        offset_cal's dwell. ap and an
        carry a kickback ripple, so the level they hold at the release
        differs from their mean by the ripple at that instant, and the tie
        aims that much off. A first estimate is the ripple at the same
        instant a cycle before; check_settled refines it."""
        for k in self.chains:
            for name in SLICERS:
                self.set_level(k, name, 0.0)
        count = len(self.PHASES)
        release = {}
        for key in codes:
            event = self.events
            while self.PHASES[event % count] != (PHASE[key[1]] + 0.5) % 1.0:
                event += 1
            release[key] = read_time(self.PHASES[event % count], event // count)
        time = np.array(self.shared.vector("time"))
        for (k, name), when in release.items():
            node = slicer_node(k, name)
            for pin in ("ap", "an"):
                if (k, name, pin) not in self.ripple:
                    v = np.array(self.shared.vector(f"v({node}.{pin})"))
                    then = float(np.interp(when - CYCLE, time, v))
                    self.ripple[(k, name, pin)] = then - self.mean(f"v({node}.{pin})", when - 2 * CYCLE)
        self.targets = {}
        for (k, name), code in codes.items():
            self.targets[(k, name)] = (code, forced_levels(network, code, self.vdd, *self.mean_input(k, name)))
        self.set_codes(codes)
        for (k, name), (_, levels) in self.targets.items():
            for node, level in levels.items():
                level += self.ripple.get((k, name, node), 0.0)
                self.shared.command(f"alter vf{name}{node}_{k} dc = {level:.9e}")
                self.shared.command(f"alter rf{name}{node}_{k} = {FORCE_OHMS:g}")
        self.released = {}
        for _ in self.PHASES:
            if len(self.released) == len(release):
                break
            self.step()
            stamp = read_time(self.PHASES[(self.events - 1) % count], (self.events - 1) // count)
            for key, when in release.items():
                if abs(when - stamp) < 1e-13:
                    for node in self.targets[key][1]:
                        self.shared.command(f"alter rf{key[1]}{node}_{key[0]} = {OPEN_OHMS:g}")
                    self.released[key] = when
        if set(self.released) != set(release):
            raise OffsetError("a trim network tie was never released")

    def check_settled(self, network):
        """ap and an over the cycle after each release against their settled
        levels; a miss moves the ripple estimate and asks for another pass."""
        worst_pair, worst_node = 0.0, 0.0
        for (k, name), (code, _) in self.targets.items():
            node = slicer_node(k, name)
            since = self.released[(k, name)]
            inputs = [self.mean(f"v(i{name}{leg}_{k})", since) for leg in ("p", "n")]
            levels = forced_levels(network, code, self.vdd, *inputs)
            error = {pin: self.mean(f"v({node}.{pin})", since) - levels[pin] for pin in ("ap", "an")}
            worst_pair = max(worst_pair, abs(error["ap"] - error["an"]))
            worst_node = max(worst_node, abs(error["ap"]), abs(error["an"]))
            for pin, value in error.items():
                self.ripple[(k, name, pin)] -= value
        self.settle_error = (worst_pair, worst_node)
        self.settle_errors.append([1e3 * worst_pair, 1e3 * worst_node])
        return worst_pair <= SETTLE_PAIR and worst_node <= SETTLE_NODE

    def measure(self, plans, network=None, first=None):
        """Run the plans to completion, one decision of every slicer a cycle,
        each plan conditioned from the last decisions. After a release the
        first cycle also judges the settling; a miss returns False. first,
        where given, collects every slicer's first decision."""
        for k, plan in plans.items():
            plan.last = dict(self.last[k])
            plan.pending.clear()
            plan.targets.clear()
            plan.levels = {name: self.levels[(k, name)] for name in SLICERS}
            plan.enabled = True
        start = self.events
        checked = network is None
        while not (checked and all(plan.done() for plan in plans.values())):
            if self.events - start >= PHASE_CYCLES * len(self.PHASES):
                raise OffsetError(f"bisections unfinished after {PHASE_CYCLES} cycles")
            phase, got = self.step()
            for k, decisions in got.items():
                if first is not None:
                    for name, one in decisions.items():
                        first.setdefault(k, {}).setdefault(name, one)
                plans[k].void_beside(name for chain, name in self.late if chain == k)
                plans[k].observe(decisions)
            for k, plan in plans.items():
                for name, level in plan.assign(phase).items():
                    self.set_level(k, name, level)
                plan.void_after(name for chain, name in self.late if chain == k)
            if not checked and self.events - start == len(self.PHASES):
                if not self.check_settled(network):
                    return False
                checked = True
        return True

    def settle_and_measure(self, codes, network, make_plans):
        if not codes:
            raise OffsetError("a measuring round with no slicer to measure")
        for count in range(1, SETTLE_PASSES + 1):
            self.force(codes, network)
            plans = make_plans()
            if self.measure(plans, network):
                self.settle_passes.append(count)
                return plans
        pair, node = self.settle_error
        raise OffsetError(f"the trim network did not settle in {SETTLE_PASSES} passes "
                          f"(ap - an {pair * 1e3:.3f} mV, node {node * 1e3:.3f} mV off)")


def raw_brackets():
    """Code-0 brackets. These keep their prior throughout and never test an
    open bound, because a data slicer tested at +256 mV kicks the summer
    output that its error slicer shares: in chain 5 at tt the error slicer
    deciding beside it came out with its two conditions 13 mV apart, where
    they otherwise lie within 2.7 mV."""
    brackets = {}
    for name in SLICERS:
        for state in ((None,) if name.startswith("x") else (0, 1)):
            brackets[(name, state)] = (-RAW_SPAN, RAW_SPAN, RAW_RESOLUTION, 0.0, RAW_SIGMA, GROWTHS, None)
    return brackets


def near_sigma(code, measured, curve=None):
    """How well the model knows a threshold, from how far the code lies from
    the nearest code already measured. Far from it the width also grows
    with the curve's own move, because a data slicer's trim gain in the
    chain came to 0.60 to 1.04 of the table's, so an anchor at code 0
    missed a code 45 away by 62 mV."""
    nearest = min(measured, key=lambda c: abs(code - c), default=None)
    distance = None if nearest is None else abs(code - nearest)
    for limit, sigma in SIGMAS:
        if limit is None:
            if curve is not None and nearest is not None:
                sigma = max(sigma, FAR_SIGMA * abs(float(curve[code + 127]) - float(curve[nearest + 127])))
            return sigma
        if distance is not None and distance <= limit:
            return sigma
    raise OffsetError("no prior width")


def near_plan(curves, codes, anchors, known=None):
    """Brackets and priors of a measuring round at the given codes; a slicer
    in known keeps the thresholds measured at its code before."""
    brackets = {}
    for key, curve in curves.items():
        code = codes[key[0]]
        if known and key[0] in known:
            brackets[key] = Bisection.known(*known[key[0]][key])
            continue
        sigma = near_sigma(code, [c for c, _ in anchors[key]], curve)
        centre = float(curve[code + 127])
        span = max(SPAN_SIGMAS * sigma, 2 * RESOLUTION)
        brackets[key] = (centre - span, centre + span, RESOLUTION, centre, sigma)
    return brackets


def chain_curves(anchors, tables):
    """Each slicer's threshold curve: data and error slicers from the data
    table, edge slicers from the edge table."""
    out = {}
    for key, points in anchors.items():
        kind = "edge" if key[0].startswith("x") else "data"
        out[key] = threshold_curve(points, tables[kind], FIRST_GAIN[kind])
    return out


COUNT_LINES = {"op_iterations": "Total iterations", "tran_iterations": "Transient iterations",
               "time_points": "Transient timepoints"}


def run_counts(lines):
    """Newton iterations and time points of a run from ngspice's rusage
    lines; the operating point's iterations are the total less the
    transient's."""
    found = {}
    for line in lines:
        m = re.search(r"(Total iterations|Transient iterations|Transient timepoints)\s*=\s*(\S+)\s*$", line)
        if m:
            if m.group(1) in found:
                raise OffsetError(f"rusage gives {m.group(1)} twice")
            if not re.fullmatch(r"\d+", m.group(2)):
                raise OffsetError(f"rusage line garbled: {line.strip()}")
            found[m.group(1)] = int(m.group(2))
    missing = [label for label in COUNT_LINES.values() if label not in found]
    if missing:
        raise OffsetError(f"rusage gives no {missing[0]}")
    out = {key: found[label] for key, label in COUNT_LINES.items()}
    out["op_iterations"] -= out["tran_iterations"]
    if out["op_iterations"] < 0 or out["time_points"] < 1:
        raise OffsetError("rusage counts do not add up")
    return out


def chain_devices(cells):
    """Transistors of one chain: every N line of the blocks it instantiates,
    times their instances (two CTLE stages, two summers, six slicers, two
    clock buffers, one termination)."""
    per_chain = {"rx_term": 1, "ctle_stage": 2, "dfe_summer": 2, "strongarm": len(SLICERS), "clk_buf": 2}
    total = 0
    for block, copies in per_chain.items():
        m = re.search(rf"^\.subckt\s+{block}\b(.*?)^\.ends", cells, re.M | re.S | re.I)
        if not m:
            raise OffsetError(f"the blocks hold no {block} subcircuit")
        total += copies * sum(1 for line in m.group(1).splitlines() if line[:1] in ("N", "n"))
    return total


def cpu_seconds():
    """This process's CPU, its own and its waited children's."""
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def worker(job_path):
    """Measure one deck's chains: thresholds at code 0, the search, then
    thresholds at the codes the search reaches until it reaches the same."""
    job = json.loads(Path(job_path).read_text())
    folder = Path(job["folder"])
    chains = job["chains"]
    vdd = job["vdd"]
    tables = {name: np.array(values) for name, values in job["tables"].items()}
    network = [tuple(r) for r in job["network"]]
    shared = ngshared.Shared()
    try:
        shared.load(job["deck"])
        shared.command("save time " + " ".join(
            f"v({slicer_node(k, n)}.op) v({slicer_node(k, n)}.on) v({slicer_node(k, n)}.ap) "
            f"v({slicer_node(k, n)}.an) v(i{n}p_{k}) v(i{n}n_{k})" for k in chains for n in SLICERS)
            + " " + " ".join(f"v(c2p_{k}) v(c2n_{k})" for k in chains))
        stream = Stream(shared, chains, vdd)
        stream.idle(PRIME_CYCLES)

        # CTLE output with cal asserted, the offset ahead of the summers
        front = {}
        for k in chains:
            p, n = stream.mean(f"v(c2p_{k})"), stream.mean(f"v(c2n_{k})")
            front[str(k)] = [p - n, (p + n) / 2]

        # Every raw bisection starts at 0 V, so the odd data slicer's first
        # decision is the one it takes on its own before the search starts.
        plans = {k: ChainPlan(raw_brackets(), coupled=True) for k in chains}
        first = {}
        stream.measure(plans, first=first)
        start_odd = [first[k]["d1"] for k in chains]
        raw = {k: plans[k].results() for k in chains}
        anchors = {k: {key: [(0, plans[k].cuts[key].value())] for key in plans[k].cuts} for k in chains}
        raw_cycles = stream.cycles_run

        image = Path(job["search_image"])
        latest = {k: {} for k in chains}
        history = []

        def search(tag):
            curves = {k: chain_curves(anchors[k], tables) for k in chains}
            found = run_search(image, folder / f"search_{tag}", [decision_tables(curves[k]) for k in chains],
                               start_odd)
            history.append({str(k): found[i] for i, k in enumerate(chains)})
            return curves, {k: found[i]["codes"] for i, k in enumerate(chains)}

        curves, codes = search(0)
        rounds, settled = 0, False
        while True:
            rounds += 1
            moved = {(k, n): codes[k][i] for k in chains for i, n in enumerate(SLICERS)
                     if latest[k].get(n, (None,))[0] != codes[k][i]}

            def make_plans():
                out = {}
                for k in chains:
                    kept = {n: latest[k][n][1] for n in SLICERS if (k, n) not in moved}
                    out[k] = ChainPlan(near_plan(curves[k], dict(zip(SLICERS, codes[k])), anchors[k], kept))
                return out

            plans = stream.settle_and_measure(moved, network, make_plans)
            for (k, name), code in moved.items():
                states = (None,) if name.startswith("x") else (0, 1)
                cuts = {key: plans[k].cuts[key] for key in ((name, s) for s in states)}
                latest[k][name] = (code, {key: (cut.value(), cut.width()) for key, cut in cuts.items()})
                for key, cut in cuts.items():
                    anchors[k][key] = [a for a in anchors[k][key] if a[0] != code] + [(code, cut.value())]
            curves, again = search(rounds)
            if all(again[k] == codes[k] for k in chains):
                settled = True
                break
            if rounds > ROUNDS:
                break
            codes = again

        # The residual is judged where the last measured search stopped
        final = {k: {f"{n}|{'' if key[1] is None else key[1]}": list(latest[k][n][1][key])
                     for n in SLICERS for key in latest[k][n][1]} for k in chains}
        history = history[:-1] if not settled else history

        counts = run_counts(shared.command("rusage all", check=False))
        result = {"chains": chains, "rounds": rounds, "settled": settled, "cycles": stream.cycles_run,
                  "raw_cycles": raw_cycles, "settle_passes": stream.settle_passes,
                  "settle_errors_mv": stream.settle_errors, "late_reads": stream.late_reads,
                  "cpu_s": cpu_seconds(), **counts,
                  "raw": {str(k): raw[k] for k in chains}, "final": {str(k): final[k] for k in chains},
                  "codes": {str(k): codes[k] for k in chains}, "search": history[-1],
                  "start_odd": start_odd, "front": front}
        Path(job["result"]).write_text(json.dumps(result, indent=1))
    finally:
        (folder / "ngspice.log").write_text(shared.log())
    return 0


# ------------------------------------------------------------------------------
# Trim table at the corner
# ------------------------------------------------------------------------------
def trim_characterisation(header, cells, corner, folder, vdd):
    """The data slicers' threshold-against-code table and the summer's clip,
    from the characterisation's own decks at the corner."""
    runner = characterise.Runner(header, cells, corner, folder, vdd)
    boosts = characterise.boost_resets()
    op = runner.operating_point(*boosts)
    pins = runner.clock_pins(op)
    clip, rout = summer_clip(runner, op)
    data = runner.trim(op, pins, "data", rout, options=OP_OPTIONS)
    edge = runner.trim(op, pins, "edge", options=OP_OPTIONS)
    records, _ = characterise.trim_records(data, edge)
    ones = ones_at_input(runner.pulse(*boosts)["in"])
    return {"tables": {"data": np.asarray(records["trim_data_v"]), "edge": np.asarray(records["trim_edge_v"])},
            "clip": clip, "pins": pins, "boosts": boosts, "ones_in": ones}


def summer_clip(runner, op):
    """The summer's clip and output resistance from the characterisation's
    own summer deck, without its tap tables."""
    n = characterise.fft_length(characterise.PULSE_SAMPLES)
    df = 1 / (n * characterise.PULSE_DT)
    fields = {"VCM": f"{op['ctle_cm']:.6f}", "STEP_LOW": f"{-characterise.SUMMER_STEP:g}",
              "STEP_HIGH": f"{characterise.SUMMER_STEP:g}", "DC_LOW": f"{-characterise.SUMMER_SPAN:g}",
              "DC_HIGH": f"{characterise.SUMMER_SPAN:g}", "DC_STEP": f"{characterise.SUMMER_DC_STEP:g}",
              "AC_POINTS": str(n // 2), "AC_START": f"{df:.9e}", "AC_STOP": f"{df * (n // 2):.9e}",
              "SLICER_OUTPUTS": characterise.slicer_outputs(("d", "e"), ("d",))}
    where, log, _ = runner.run("summer", "summer", fields)
    dc = spice.read_raw(where / "summer_dc.raw")
    _, _, _, clip, _ = characterise.summer_curve(dc["v(inp)"] - dc["v(inn)"], dc["v(outp)"] - dc["v(outn)"])
    return clip, float(characterise.rows(log, "summer_rout", 1)[0, 0])


def trim_figures(table):
    """Reach, first step and largest step of a trim table over -127..127 (mV)."""
    table = np.asarray(table, dtype=float)
    if table.shape != (255,) or np.any(np.diff(table) <= 0):
        raise OffsetError("the trim table must rise over codes -127..127")
    steps = np.diff(table)
    return {"range_pos_mv": 1e3 * table[-1], "range_neg_mv": 1e3 * table[0],
            "lsb_mv": 1e3 * (table[128] - table[127]), "step_max_mv": 1e3 * float(np.max(steps))}


# ------------------------------------------------------------------------------
# Summer gain at the ones level
# ------------------------------------------------------------------------------
def ones_at_input(record, dt=characterise.PULSE_DT):
    """Highest level a one reaches at the summer input: the main cursor at
    the peak of the pulse plus the magnitude of every other cursor that the
    record holds."""
    y = np.asarray(record, dtype=float)
    if y.ndim != 1 or y.size < 3 or not np.all(np.isfinite(y)):
        raise OffsetError("the pulse record at the summer input is empty or garbled")
    t = np.arange(y.size) * dt
    peak = t[int(np.argmax(y))]
    post = int((t[-1] - peak) / bench.UI + 1e-9)
    if peak < ONES_PRE * bench.UI or post < ONES_POST_MIN:
        raise OffsetError("the pulse peak lies too near an end of its record for the ones level")
    try:
        k, h = pulse.cursors(t, y, peak, ONES_PRE, post)
        return pulse.ones_level(k, h)
    except MeasureError as exc:
        raise OffsetError(f"ones level: {exc}") from exc


def front_offsets(results, chains):
    """CTLE output offset and common mode of each chain, {chain: (V, V)}."""
    out = {}
    for result in results:
        for key, value in result.get("front", {}).items():
            if int(key) in out:
                raise OffsetError(f"front-end offset of chain {key} given twice")
            if len(value) != 2 or not all(math.isfinite(float(v)) for v in value):
                raise OffsetError(f"front-end offset of chain {key} is garbled")
            out[int(key)] = (float(value[0]), float(value[1]))
    missing = [k for k in chains if k not in out]
    if missing:
        raise OffsetError(f"no front-end offset of chain {missing[0]}")
    return out


def summer_deck(chains, rows, fronts, vdd):
    """Deck body: both summers of every chain with their own draws, swept
    together about their chain's CTLE common mode at tap code 0."""
    lines = ["vsup vdd 0 {vdd}", "vdiff diff 0 dc 0", "vtp tp 0 0", f"vtn tn 0 {vdd:.6g}"]
    saved = ["v(diff)"]
    for i, k in enumerate(chains):
        dvt = device_params(rows[i])
        lines.append(f"vcm_{k} cm_{k} 0 {fronts[k][1]:.6f}")
        for name in ("s0", "s1"):
            lines += [f"e{name}p_{k} {name}ip_{k} cm_{k} diff 0 0.5",
                      f"e{name}n_{k} {name}in_{k} cm_{k} diff 0 -0.5",
                      f"x{name}_{k} {name}ip_{k} {name}in_{k} tp tn {name}op_{k} {name}on_{k} 0 0 0 0 0 0 "
                      f"vdd 0 dfe_summer {dvt[name]}"]
            saved += [f"v({name}op_{k})", f"v({name}on_{k})"]
    lines += [".control", f"dc vdiff {-SUMMER_SPAN:g} {SUMMER_SPAN:g} {SUMMER_DC_STEP:g}",
              "write summers.raw " + " ".join(saved), "rusage time", ".endc"]
    return "\n".join(lines) + "\n"


def summer_curves(raw, chains):
    """(input, output) DC curves of both summers of each chain from the
    sweep's raw vectors, {(chain, summer): (V, V)}."""
    if "v(diff)" not in raw:
        raise OffsetError("the summer sweep holds no input vector")
    vin = np.asarray(raw["v(diff)"], dtype=float)
    out = {}
    for k in chains:
        for name in ("s0", "s1"):
            p, n = raw.get(f"v({name}op_{k})"), raw.get(f"v({name}on_{k})")
            if p is None or n is None:
                raise OffsetError(f"the summer sweep holds no output of chain {k} {name}")
            out[(k, name)] = (vin, np.asarray(p, dtype=float) - np.asarray(n, dtype=float))
    return out


def slope_at(vin, vout, level):
    """Incremental gain of a DC curve at an input level."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 5:
        raise OffsetError("a DC curve needs matching input and output arrays")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))) or np.any(np.diff(vin) <= 0):
        raise OffsetError("a DC curve must be finite with a rising input")
    if not vin[1] <= level <= vin[-2]:
        raise OffsetError(f"input level {level:.4g} V lies outside the swept range")
    return float(np.interp(level, vin, np.gradient(vout, vin)))


def ones_gain(curves, offset, ones):
    """Worst incremental gain of a chain's summers where its ones sit, at
    offset + ones and offset - ones on the input, as a percentage of each
    summer's own gain at zero input. Returns (percent, summer, sign)."""
    if not ones > 0:
        raise OffsetError("the ones level must be positive")
    if not curves:
        raise OffsetError("no summer curve to judge")
    worst_seen = None
    for name, (vin, vout) in sorted(curves.items()):
        zero = slope_at(vin, vout, 0.0)
        if zero <= 0:
            raise OffsetError(f"summer {name} has no positive gain at zero")
        for sign in (1, -1):
            pct = 100 * slope_at(vin, vout, offset + sign * ones) / zero
            if worst_seen is None or pct < worst_seen[0]:
                worst_seen = (pct, name, sign)
    return worst_seen


def chain_gains(curves, fronts, ones):
    """Worst summer gain at the ones of each chain, {chain: percent}."""
    out = {}
    for k, (offset, _) in sorted(fronts.items()):
        mine = {name: curves[(k, name)] for name in ("s0", "s1") if (k, name) in curves}
        if len(mine) != 2:
            raise OffsetError(f"chain {k} lacks a summer curve")
        out[k] = ones_gain(mine, offset, ones)[0]
    return out


def run_summers(chains, rows, fronts, vdd, corner, header, cells, folder):
    body = summer_deck(chains, rows, fronts, vdd)
    deck = spice.compose(body, corner, [], title="offset summers", header_text=header, cells=cells)
    spice.run(deck, folder, "summers")
    return summer_curves(spice.read_raw(Path(folder) / "summers.raw"), chains)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst(values):
    """Largest magnitude of a list, with its position."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise OffsetError("no finite values to take the worst of")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return abs(values[index]), index


def slicer_offsets(thresholds):
    """Offset of one slicer from its thresholds {state: volts}: an edge
    slicer has one; a data or error slicer the mean of its two, the half
    difference being the part that follows the opposite data slicer."""
    if set(thresholds) == {""}:
        return thresholds[""], 0.0
    if set(thresholds) != {"0", "1"}:
        raise OffsetError(f"thresholds of states {sorted(thresholds)} cannot make an offset")
    low, high = thresholds["1"], thresholds["0"]
    return (low + high) / 2, (high - low)


def worse_state(thresholds):
    """Residual of one slicer from its thresholds {state: volts}: an edge
    slicer has one; a data or error slicer the one of its two that lies
    further from zero, because each decision after a 0 or a 1 of the
    opposite data slicer sees its own threshold."""
    if set(thresholds) == {""}:
        return thresholds[""]
    if set(thresholds) != {"0", "1"}:
        raise OffsetError(f"thresholds of states {sorted(thresholds)} cannot make a residual")
    values = [thresholds["0"], thresholds["1"]]
    return values[worst(values)[1]]


def collect(results):
    """Per slicer: raw offset, residual, coupling, code and range flag."""
    rows = []
    for result in results:
        for k in result["chains"]:
            key = str(k)
            search = result["search"][key]
            for i, name in enumerate(SLICERS):
                raw = {s[len(name) + 1:]: v[0] for s, v in result["raw"][key].items() if s.startswith(name + "|")}
                final = {s[len(name) + 1:]: v[0] for s, v in result["final"][key].items()
                         if s.startswith(name + "|")}
                raw_offset, raw_shift = slicer_offsets(raw)
                mean, shift = slicer_offsets(final)
                rows.append({"chain": k, "slicer": name, "raw": raw_offset, "raw_shift": raw_shift,
                             "raw_states": list(raw.values()), "residual": worse_state(final),
                             "residual_mean": mean, "shift": shift,
                             "states": list(final.values()), "code": result["codes"][key][i],
                             "range_end": search["range_end"][i]})
    return rows


def figures(rows, trim, clip):
    if not rows:
        raise OffsetError("no slicer was measured")
    out = {}
    out["sch_samples"] = len(rows)
    out["sch_raw_mv"] = 1e3 * worst([r["raw"] for r in rows])[0]
    out["sch_trimmed_mv"] = 1e3 * worst([r["residual"] for r in rows])[0]
    out["sch_raw_sigma_mv"] = 1e3 * float(np.std([r["raw"] for r in rows]))
    out["sch_raw_state_mv"] = 1e3 * worst([v for r in rows for v in r["raw_states"]])[0]
    out["sch_trimmed_mean_mv"] = 1e3 * worst([r["residual_mean"] for r in rows])[0]
    coupled = [r["shift"] for r in rows if not r["slicer"].startswith("x")]
    out["sch_tap_kick_mv"] = 1e3 * worst(coupled)[0]
    for group in ("d", "e", "x"):
        chosen = [r for r in rows if r["slicer"].startswith(group)]
        out[f"sch_raw_{group}_mv"] = 1e3 * worst([r["raw"] for r in chosen])[0]
        out[f"sch_trimmed_{group}_mv"] = 1e3 * worst([r["residual"] for r in chosen])[0]
    out["sch_range_end_count"] = sum(int(r["range_end"]) for r in rows)
    out["sch_code_max"] = max(abs(r["code"]) for r in rows)
    reach = trim_figures(trim)
    out["sch_trim_range_pos_mv"] = reach["range_pos_mv"]
    out["sch_trim_range_neg_mv"] = reach["range_neg_mv"]
    out["sch_trim_lsb_mv"] = reach["lsb_mv"]
    out["sch_trim_step_max_mv"] = reach["step_max_mv"]
    out["sch_ones_level_mv"] = 1e3 * clip
    out["sch_error_margin_mv"] = error_margin(trim, clip, [v for r in rows for v in r["raw_states"]])
    return out


def error_margin(table, ones, offsets):
    """What the positive end of the trim table has left once an error
    slicer reaches the ones level from the worst offset (mV)."""
    table = np.asarray(table, dtype=float)
    if table.shape != (255,) or not math.isfinite(ones) or ones <= 0:
        raise OffsetError("the margin needs a whole trim table and a positive ones level")
    return 1e3 * (table[-1] - (ones + worst(offsets)[0]))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def setting(args):
    if os.environ.get("SIGNOFF_HEADER"):
        corner, header = spice.corner_from_env()
        cells = spice.cells_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = args.corner
        overrides = {"wscale_dfe": args.wscale_dfe} if args.wscale_dfe is not None else {}
        header = spice.header(corner, **overrides)
        cells = spice.cells_text(CELLS)
        folder = Path(args.folder or ROOT / "build" / "work" / "offset" / corner)
    vdd = header_param(header, "vdd")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, cells, folder, vdd


def split(chains, parts):
    parts = max(1, min(parts, len(chains)))
    return [chains[i::parts] for i in range(parts)]


def run_jobs(jobs, workers=WORKERS):
    def one(job):
        path = Path(job["folder"]) / "job.json"
        path.write_text(json.dumps(job))
        run = subprocess.run([PYTHON, str(Path(__file__).resolve()), "--worker", str(path)],
                             capture_output=True, text=True)
        (Path(job["folder"]) / "worker.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            tail = (run.stdout + run.stderr).strip().splitlines()[-1:] or ["no output"]
            raise OffsetError(f"worker of chains {job['chains']} failed: {tail[0]}")
        return json.loads(Path(job["result"]).read_text())

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        return [f.result() for f in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slicer offsets before and after trim.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wscale-dfe", type=float, default=None)
    parser.add_argument("--chains", type=int, default=CHAINS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--worker", default=None, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.worker:
        return worker(args.worker)

    start = os.times()
    corner, header, cells, folder, vdd = setting(args)
    sigma = vt_sigma(header)
    check_mismatch(cells)
    rows_all = draws(sigma, args.chains)
    network = ladder_network(cells, header_param(header, "rscale"))
    forced = ladder_nodes(network) + ["ap", "an"]

    trim = trim_characterisation(header, cells, corner, folder / "trim", vdd)
    image = compile_search(folder / "search")
    before_decks = os.times()

    jobs = []
    parts = math.ceil(args.chains / CHAINS_A_DECK)
    for part, chains in enumerate(split(list(range(args.chains)), parts)):
        where = folder / f"deck_{part}"
        where.mkdir(parents=True, exist_ok=True)
        deck = where / "chains.sp"
        deck.write_text(deck_text(chains, [rows_all[k] for k in chains], trim["boosts"], trim["pins"], vdd,
                                  corner, header, cells, forced))
        jobs.append({"deck": str(deck), "chains": chains, "vdd": vdd,
                     "tables": {name: list(values) for name, values in trim["tables"].items()},
                     "network": network, "search_image": str(image), "folder": str(where),
                     "result": str(where / "result.json")})
    results = run_jobs(jobs, args.workers)

    rows = collect(results)
    fig = figures(rows, trim["tables"]["data"], trim["clip"])

    # Summer gain at each chain's ones
    chains = list(range(args.chains))
    fronts = front_offsets(results, chains)
    curves = run_summers(chains, rows_all, fronts, vdd, corner, header, cells, folder / "summers")
    gains = chain_gains(curves, fronts, trim["ones_in"])
    for k, pct in gains.items():
        fig[f"sch_summer_ones_gain_pct_chain_{k:02d}"] = pct
    fig["sch_summer_ones_gain_pct_min"] = min(gains.values())
    fig["sch_summer_ones_in_mv"] = 1e3 * trim["ones_in"]
    fig["sch_front_offset_mv"] = 1e3 * worst([v for v, _ in fronts.values()])[0]
    fig["offset_seed"] = SEED
    fig["offset_vt_sigma_mv"] = 1e3 * sigma
    fig["offset_chains"] = args.chains
    fig["offset_rounds_max"] = max(r["rounds"] for r in results)
    fig["offset_unsettled_chains"] = sum(int(not r["settled"]) for r in results)
    fig["offset_cycles_max"] = max(r["cycles"] for r in results)
    fig["offset_cycles_total"] = sum(r["cycles"] * len(r["chains"]) for r in results)
    fig["offset_deck_cpu_s"] = sum(r["cpu_s"] for r in results)
    fig["offset_devices_a_chain"] = chain_devices(cells)
    fig["offset_points_a_cycle"] = sum(r["time_points"] for r in results) / sum(r["cycles"] for r in results)
    fig["offset_newton_a_point"] = sum(r["tran_iterations"] for r in results) / sum(r["time_points"] for r in results)
    fig["offset_op_iterations_max"] = max(r["op_iterations"] for r in results)
    fig["offset_late_reads"] = sum(r["late_reads"] for r in results)
    fig["offset_deck_cpu_a_cycle_s"] = fig["offset_deck_cpu_s"] / sum(r["cycles"] for r in results)
    fig["offset_trim_cpu_s"] = (before_decks.children_user + before_decks.children_system + before_decks.user
                                + before_decks.system) - (start.children_user + start.children_system
                                                         + start.user + start.system)
    (folder / "slicers.json").write_text(json.dumps(rows, indent=1))
    (folder / "summers.json").write_text(json.dumps(
        {str(k): {"front_offset_v": fronts[k][0], "front_cm_v": fronts[k][1], "ones_gain_pct": gains[k]}
         for k in chains}, indent=1))
    end = os.times()
    fig["sch_offset_cpu_s"] = (end.children_user + end.children_system + end.user + end.system) \
        - (start.children_user + start.children_system + start.user + start.system)
    for name in sorted(fig):
        value = fig[name]
        print(f"{name} = {value:d}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OffsetError, characterise.CharacteriseError, spice.SpiceError, ngshared.SharedError, OSError,
            KeyError, ValueError) as exc:
        print(f"offset: {exc}", file=sys.stderr)
        sys.exit(1)
