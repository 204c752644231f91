#!/usr/bin/env python3
# ==============================================================================
# model_case.py -- stated model parameter sets for tests
# ==============================================================================
"""Write a model parameter file (the records of rajolo/characterise.py).

The synthetic set is made from closed-form shapes, not from a simulation:
a gamma-shaped channel with a slow tail, a tanh summer curve, a linear tap,
an expansive trim table and a linear interpolator. It serves the model's own
tests. With --corner the set is characterised from the schematic at that
corner instead, and carries a digest of the files the characterisation
read. Usage: model_case.py [--corner tt] [--workers N] [--out FILE].
"""

import argparse
import hashlib
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "tests" / "cases" / "model" / "params_synthetic.txt"

# ------------------------------------------------------------------------------
# Stated values
# ------------------------------------------------------------------------------
UI = 83.333e-12
DT = 1e-12
T0 = 2.6e-9                    # first pulse sample after the launch
LENGTH = 1.6e-9
FLIGHT = 2.8e-9                # channel delay to the pulse onset
H0_IN = 0.150                  # main cursor at the summer input, per unit bit
H0_PAD = 0.080                 # main cursor at the pads
SUMMER_GAIN = 1.8
SUMMER_CLIP = 0.345
SUMMER_POLE = 8e-12
TAP_STEP = 2.67e-3
TAP_STEERED = 0.90
TRIM_STEP = 2.65e-3
TRIM_CURVE = 5e-5              # V per code squared beyond code 50
TRIM_TAU = 5e-9
KICK_GAIN = 0.81               # summer output at the instant over its level ahead of the kick
FIRST_SAMPLE = 150e-12         # data instant of code 0 after the rise of ci
EDGE_SKEW = 4e-12
ODD_SKEW = -1.5e-12


def gamma(t, k, tau):
    x = np.clip(t, 0, None)
    g = np.where(t > 0, x ** k * np.exp(-x / tau), 0.0)
    return g / g.sum()


def pulse(t, k, tau, tail, tail_tau, peak):
    """Unit-bit response of a gamma channel with an exponential tail."""
    g = (1 - tail) * gamma(t, k, tau) + tail * gamma(t, 0, tail_tau)
    p = np.convolve(g, np.ones(int(round(UI / DT))))[:t.size]
    return p * peak / p.max()


def lowpass(x, tau):
    a = DT / (tau + DT)
    y = np.empty_like(x)
    acc = 0.0
    for i, v in enumerate(x):
        acc += a * (v - acc)
        y[i] = acc
    return y


def trim_table(scale):
    codes = np.arange(-127, 128)
    mag = np.abs(codes)
    volts = np.sign(codes) * scale * (TRIM_STEP * mag + TRIM_CURVE * np.clip(mag - 50, 0, None) ** 2)
    return codes, volts


def instants(offset, ripple):
    step = 2 * UI / 128
    codes = np.arange(128)
    t = offset + codes * step + ripple * np.sin(2 * math.pi * codes / 32)
    return np.mod(t, 2 * UI)


def boosts():
    """Boost codes of the set: the logic's reset values, which the model checks."""
    sys.path.insert(0, str(ROOT))
    from rajolo import characterise

    return list(characterise.boost_resets())


def synthetic():
    """Records of the synthetic set, in file order."""
    t = np.arange(int(round(LENGTH / DT))) * DT
    onset = FLIGHT - T0
    p_in = pulse(t - onset, 2, 22e-12, 0.10, 300e-12, H0_IN)
    p_pad = pulse(t - onset, 2, 34e-12, 0.10, 300e-12, H0_PAD)
    p_out = SUMMER_GAIN * lowpass(p_in, SUMMER_POLE)
    dc_in = np.linspace(-0.4, 0.4, 161)
    dc_out = SUMMER_CLIP * np.tanh(SUMMER_GAIN * dc_in / SUMMER_CLIP)
    taps = TAP_STEP * np.arange(32)
    codes, data_v = trim_table(1.0)
    _, edge_v = trim_table(1.05)
    data_even = instants(FIRST_SAMPLE, 0.3e-12)
    edge_even = instants(FIRST_SAMPLE + EDGE_SKEW, 0.3e-12)
    return [
        ("corner_vdd", [0.7]),
        ("ui", [UI]),
        ("tx_start", [0.2e-9]),
        ("clock_first_rise", [20e-12]),
        ("boost", boosts()),
        ("pulse_dt", [DT]),
        ("pulse_t0", [T0]),
        ("pulse_in", p_in),
        ("pulse_out", p_out),
        ("pulse_pad", p_pad),
        ("summer_dc_in", dc_in),
        ("summer_dc_out", dc_out),
        ("summer_delay", [SUMMER_POLE]),
        ("h1_balanced", taps),
        ("h1_steered", TAP_STEERED * taps),
        ("trim_code", codes),
        ("trim_data_v", data_v),
        ("trim_edge_v", edge_v),
        ("trim_tau", [TRIM_TAU]),
        ("inst_data_even", data_even),
        ("inst_data_odd", np.mod(data_even + UI + ODD_SKEW, 2 * UI)),
        ("inst_edge_even", edge_even),
        ("inst_edge_odd", np.mod(edge_even + UI + ODD_SKEW, 2 * UI)),
        ("slicer_noise", [1e-3]),
        ("slicer_kick_gain", [KICK_GAIN]),
        ("deser_latency_words", [2]),
        ("code_latency_words", [1]),
    ]


def write(records, path, header):
    lines = [f"# {h}" for h in header]
    for name, values in records:
        body = " ".join(f"{float(v):.9g}" for v in values)
        lines.append(f"{name} {len(values)} {body}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Digest of the characterisation's sources
# ------------------------------------------------------------------------------
SOURCES = ("spice/*.sp", "benches/char/*.cir", "benches/dfe/summer_h1.cir")
DIGEST = re.compile(r"# digest sha256 ([0-9a-f]{64}) of (.+)")


class DigestError(RuntimeError):
    """A set whose digest is missing or garbled, or a tree that gives none."""


def source_files(root=ROOT):
    """Netlists and decks that the characterisation reads, in a fixed order."""
    root = Path(root)
    files = []
    for pattern in SOURCES:
        found = sorted(root.glob(pattern))
        if not found:
            raise DigestError(f"no file {pattern} under {root}")
        files += found
    return files


def digest(root=ROOT, corners=None):
    """sha256 over the names and text of the source files and the corner
    table of the locked limits."""
    root = Path(root)
    if corners is None:
        sys.path.insert(0, str(ROOT))
        from rajolo import spice

        corners = spice.corners()
    h = hashlib.sha256()
    for path in source_files(root):
        name = path.relative_to(root).as_posix().encode()
        text = path.read_bytes()
        h.update(f"{len(name)} {len(text)}\n".encode() + name + text)
    table = json.dumps(corners, sort_keys=True).encode()
    h.update(f"corners {len(table)}\n".encode() + table)
    return h.hexdigest()


def digest_line(value):
    return f"digest sha256 {value} of {' '.join(SOURCES)} and the corner table"


def read_digest(path):
    """Digest of a characterised set; fails on none, two or a garbled one."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("# digest")]
    if len(lines) != 1:
        raise DigestError(f"{path}: {len(lines)} digest lines, one expected")
    match = DIGEST.fullmatch(lines[0])
    if not match:
        raise DigestError(f"{path}: garbled digest line")
    if f"# {digest_line(match.group(1))}" != lines[0]:
        raise DigestError(f"{path}: digest over other files than {', '.join(SOURCES)}")
    return match.group(1)


# ------------------------------------------------------------------------------
# Characterised sets
# ------------------------------------------------------------------------------
def characterised(corner, out, workers, folder=None):
    """Characterise the schematic at a corner and keep its parameter file."""
    sys.path.insert(0, str(ROOT))
    from rajolo import characterise, spice

    # The blocks come from spice/, never from $SIGNOFF_NETLIST, because the
    # digest names the files of the tree.
    before = digest()
    cells = "".join((ROOT / "spice" / f"{b}.sp").read_text() for b in spice.BLOCKS)
    folder = Path(folder or ROOT / "build" / "work" / "model" / f"case_{corner}")
    boosts = characterise.boost_resets()
    fig = characterise.characterise(spice.header(corner), cells, corner, folder,
                                    spice.corners()[corner]["vdd"], *boosts, workers=workers)
    if digest() != before:
        raise DigestError("a netlist or deck changed while the set was characterised")
    records = characterise.read_params(folder / characterise.PARAMS)
    write([(name, records[name]) for name, _ in characterise.RECORDS], out, [
        f"Model parameters characterised from the schematic at corner {corner} "
        f"(boost {boosts[0]}/{boosts[1]}, {fig['char_cpu_s']:.0f} CPU s) by rajolo/characterise.py.",
        f"Generated by scripts/model_case.py --corner {corner}; do not edit.",
        digest_line(before),
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="characterise at this corner instead")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if args.corner:
        characterised(args.corner, args.out or OUT.with_name(f"params_{args.corner}.txt"), args.workers)
        return
    write(synthetic(), args.out or OUT, [
        "Synthetic model parameters: closed-form shapes, not characterised from any circuit.",
        "Generated by scripts/model_case.py; do not edit.",
    ])


if __name__ == "__main__":
    main()
