# ==============================================================================
# test_wire_loads.py -- wire loads of the lane and its characterisation decks
# ==============================================================================
import re
from pathlib import Path

import pytest

from rajolo import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
WIRE = "{cwire*cscale}"
WIRE_DFE = "{cwire*cscale*wscale_dfe}"

# Nets of the lane, by the load that each carries
LANE_DFE = ("s0p", "s0n", "s1p", "s1n", "fb0p", "fb0n", "fb1p", "fb1n")
LANE_PLAIN = ("padp", "padn", "vct", "c1p", "c1n", "c2p", "c2n", "pdo", "pdob", "pxo", "pxob",
              "ckdp", "ckdn", "ckxp", "ckxn", "clkd", "clkdb", "clkx", "clkxb", "clk_logic",
              "fe0p", "fe0n", "fe1p", "fe1n", "fx0p", "fx0n", "fx1p", "fx1n", "slicer_en") \
    + tuple(f"q{s}{b}" for s in ("d0", "d1", "e0", "e1", "x0", "x1") for b in ("", "b"))


def subckt(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        if inside and words[:1] == [".ends"]:
            return lines
    raise AssertionError(f"no subcircuit {name}")


def capacitors(lines):
    """{net: [values]} of every capacitor to ground (0 or vss)."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) >= 4:
            a, b, value = words[1], words[2], words[3]
            net = a if b in ("0", "vss") else b if a in ("0", "vss") else None
            if net is not None:
                found.setdefault(net, []).append(value)
    return found


def wire_of(caps, net):
    """The one wire value on a net; none or two fail."""
    wires = [v for v in caps.get(net, []) if "cwire" in v]
    assert len(wires) == 1, f"{net} carries {len(wires)} wire capacitors"
    return wires[0]


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------
def test_every_net_between_blocks_of_the_lane_carries_one_wire():
    lines = subckt((ROOT / "spice" / "rx_lane.sp").read_text(), "rx_lane")
    ports = set(lines[0].split()[2:])
    caps = capacitors(lines)
    supplies = {"vdd_fe", "vdd_dfe", "vdd_sl", "vdd_pi", "vdd_ck", "vdd_ds", "vss"}
    internal = set()
    for line in lines[1:]:
        words = line.split()
        if words[0][0].lower() == "x":
            internal |= {w for w in words[1:-1] if "=" not in w}
    internal -= ports | supplies
    assert internal, "no nets between the lane's blocks"
    for net in sorted(internal | {"padp", "padn", "clk_logic"}):
        want = WIRE_DFE if net in LANE_DFE else WIRE
        assert wire_of(caps, net) == want, net
    assert set(LANE_DFE) | set(LANE_PLAIN) == internal | {"padp", "padn", "clk_logic"}


def test_lane_wires_follow_the_wire_load_study():
    lines = subckt((ROOT / "spice" / "rx_lane.sp").read_text(), "rx_lane")
    caps = capacitors(lines)
    doubled = {net for net in caps if any("wscale_dfe" in v for v in caps[net])}
    assert doubled == set(LANE_DFE)


# ------------------------------------------------------------------------------
# Characterisation decks
# ------------------------------------------------------------------------------
class Captured(Exception):
    """Raised in place of an ngspice run, carrying the deck."""


@pytest.fixture
def capture(monkeypatch, tmp_path):
    def run(deck, folder, name="run"):
        raise Captured(deck)
    monkeypatch.setattr(ch.spice, "run", run)
    runner = ch.Runner("* header\n", "* cells\n", "tt", tmp_path, 0.7)
    monkeypatch.setattr(runner, "ladder", lambda common, name: {c: 1.1e-3 * c for c in range(-127, 128)})

    def deck(method, *args):
        with pytest.raises(Captured) as caught:
            getattr(runner, method)(*args)
        text = str(caught.value)
        # only the deck body, behind the lane's own subcircuit where it is included
        if ".ends rx_lane" in text:
            text = text.split(".ends rx_lane", 1)[1]
        return capacitors(text.splitlines())
    return deck


OP = {"ctle_cm": 0.45, "summer_cm": 0.54}
PINS = {"c_clkd": 4e-15, "c_clkdb": 4e-15, "c_clkx": 3e-15, "c_clkxb": 3e-15, "c_slicer": 0.9e-15}
TAP_LINE = ("{2.6f*cscale}", WIRE_DFE)


def expect(caps, plain=(), dfe=(), tap_lines=(), deser=(), bare=()):
    """Each net with its wire; tap lines with the tap pair's gate too, q
    outputs with a deserialiser pin too, and qb outputs with the wire only."""
    for net in plain:
        assert caps.get(net) == [WIRE] or wire_of(caps, net) == WIRE, net
    for net in dfe:
        assert wire_of(caps, net) == WIRE_DFE, net
    for net in tap_lines:
        assert sorted(caps[net]) == sorted(TAP_LINE), net
    for net in deser:
        assert sorted(caps[net]) == sorted(["{1f*cscale}", WIRE]), net
    for net in bare:
        assert caps[net] == [WIRE], net


def test_front_end_deck_loads_as_the_lane(capture):
    caps = capture("operating_point", 0, 5)
    expect(caps, plain=("padp", "padn", "vct", "c1p", "c1n", "c2p", "c2n", "fe0p", "fx1n"),
           dfe=("s0p", "s0n", "s1p", "s1n"), tap_lines=("fd0p", "fd0n", "fd1p", "fd1n"),
           deser=("qd0", "qe1", "qx0"), bare=("qd0b", "qe1b", "qx1b"))


def test_summer_deck_loads_as_the_lane(capture):
    caps = capture("summer", OP)
    expect(caps, plain=("inp", "inn", "fep", "fen"), dfe=("outp", "outn"), tap_lines=("fdp", "fdn"),
           deser=("qd", "qe"), bare=("qdb", "qeb"))


def test_clock_pin_deck_loads_the_slicer_but_not_the_measured_pins(capture):
    caps = capture("clock_pins", OP)
    expect(caps, plain=("clk_logic",), dfe=("s0p", "s0n"), tap_lines=("fsp", "fsn"), deser=("qs",), bare=("qsb",))
    for pin in ("clkd", "clkdb", "clkx", "clkxb", "clks"):
        assert pin not in caps


def test_clock_path_decks_load_as_the_lane(capture):
    caps = capture("sweep", OP, PINS)
    expect(caps, plain=("pio", "pion", "ckp", "ckn", "ckd", "ckdb"))
    caps = capture("paths", OP, PINS)
    expect(caps, plain=("pdo", "pdob", "pxo", "pxob", "ckdp", "ckdn", "ckxp", "ckxn",
                        "clkd", "clkdb", "clkx", "clkxb", "c2p", "c2n", "fe0p", "fx0n"),
           dfe=("s0p", "s0n", "s1p", "s1n"), tap_lines=("fd0p", "fd1n"), deser=("qd0", "qx1"), bare=("qe0b",))


@pytest.mark.parametrize("method", ["aperture", "trim"])
def test_data_slicer_decks_load_as_the_lane(capture, method):
    caps = capture(method, OP, PINS, False) if method == "aperture" else capture(method, OP, PINS, "data", 1900.0)
    clock = "ckp" if method == "aperture" else "clk"
    expect(caps, plain=("cp", "cn", clock, "ckn", "ckd", "ckdb", "fep", "fen"), dfe=("inp", "inn"),
           tap_lines=("fdp", "fdn"), deser=("qd", "qe"), bare=("qdb", "qeb"))


@pytest.mark.parametrize("method", ["aperture", "trim"])
def test_edge_slicer_decks_load_as_the_lane(capture, method):
    caps = capture(method, OP, PINS, True) if method == "aperture" else capture(method, OP, PINS, "edge")
    expect(caps, plain=("inp", "inn", "fdp", "fdn"), deser=("qd",), bare=("qdb",))
    if method == "aperture":
        expect(caps, dfe=("o0p", "o0n", "o1p", "o1n"), plain=("fxp", "fxn"), deser=("qx",), bare=("qxb",))


def test_trim_settling_deck_loads_a_data_slicer(capture):
    caps = capture("trim_settle", 0.54)
    expect(caps, dfe=("inp", "inn"), tap_lines=("fbp", "fbn"), deser=("q",), bare=("qb",))


def test_wire_helpers_known_answer():
    assert ch.wires(("a", "b")) == f"cwa a 0 {WIRE}\ncwb b 0 {WIRE}"
    assert ch.wires(("s0p",), dfe=True) == f"cws0p s0p 0 {WIRE_DFE}"
    caps = capacitors(ch.slicer_outputs(("d0", "e0"), ("d0",)).splitlines())
    expect(caps, tap_lines=("fd0p", "fd0n"), plain=("fe0p", "fe0n"), deser=("qd0", "qe0"), bare=("qd0b", "qe0b"))
    assert set(caps) == {"fd0p", "fd0n", "qd0", "qd0b", "fe0p", "fe0n", "qe0", "qe0b"}


def test_every_wire_value_is_a_known_one():
    for path in sorted((ROOT / "benches" / "char").glob("*.cir")) + [ROOT / "spice" / "rx_lane.sp"]:
        for value in re.findall(r"\{[^}]*cwire[^}]*\}", path.read_text()):
            assert value in (WIRE, WIRE_DFE), f"{path.name}: {value}"
