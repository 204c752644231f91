# ==============================================================================
# test_bench_sources.py -- PRBS7, transmitter, dither and code sources, lane instance
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from rajolo import bench, prbs

ROOT = Path(__file__).resolve().parent.parent


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert prbs.is_prbs7(bits)
    assert not all(np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127))


def test_prbs7_polynomial_and_seed():
    bits = prbs.prbs7(50)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 50))
    broken = bits.copy()
    broken[20] ^= 1
    assert not prbs.is_prbs7(broken)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_transmitter_starts_at_zero_then_swings_full_scale():
    points = bench.tx_pwl([1, 0, 0, 1], start=1e-9)
    assert points[0] == (0.0, 0.0) and points[1] == (1e-9, 0.0)
    levels = {v for _, v in points[2:]}
    assert levels <= {0.0, bench.SWING, -bench.SWING}
    first_edge = points[2:4]
    assert first_edge[0] == (1e-9, 0.0)
    assert first_edge[1][0] == pytest.approx(1e-9 + bench.EDGE)
    assert first_edge[1][1] == bench.SWING


def test_transmitter_matched_swing_is_500_mvppd():
    # +-SWING open circuit behind 2 x 50 ohm into 100 ohm: half across the load
    across = bench.SWING * 100 / (100 + 2 * bench.SOURCE_OHMS)
    assert 2 * across == pytest.approx(0.5)


def test_triangle_reaches_both_extremes_one_step_a_word():
    codes = bench.triangle(40, 13, 60, start=-1)
    assert codes[0] == 27
    assert codes[26] == 53
    assert codes[52] == 27
    assert all(abs(a - b) == 1 for a, b in zip(codes, codes[1:]))


def test_triangle_wraps_modulo_the_cycle():
    codes = bench.triangle(5, 13, 3, start=-1)
    assert codes[0] == 120


def test_sign_magnitude():
    assert bench.sign_magnitude(5) == 5
    assert bench.sign_magnitude(-5) == 133
    assert bench.sign_magnitude(0) == 0
    with pytest.raises(ValueError):
        bench.sign_magnitude(128)


def test_launched_code_skews_alternate_bits():
    text = bench.launched_code("c", [0, 127], [0.0, 1e-9], 0.7)
    lines = text.strip().splitlines()
    assert len(lines) == 7
    even = lines[0].split("pwl(")[1]
    odd = lines[1].split("pwl(")[1]
    assert "1.020000e-09" in even
    assert "9.800000e-10" in odd


def test_single_bit_returns_to_zero():
    points = bench.tx_pwl([1], start=1e-9, return_to_zero=True)
    assert points[-1][1] == 0.0
    assert points[-1][0] == pytest.approx(1e-9 + 2 * bench.UI)
    held = bench.tx_pwl([1], start=1e-9)
    assert held[-1][1] == bench.SWING


# ------------------------------------------------------------------------------
# Breakpoint-free sources
# ------------------------------------------------------------------------------
def test_table_holds_its_last_value():
    text = bench.table_text([(0.0, 0.0), (1e-9, 1.0)], scale=0.7)
    assert text.startswith("pwl(time, 0.000000e+00, 0, 1.000000e-09, 0.7, ")
    assert text.endswith(f"{bench.HOLD:.6e}, 0.7)")


def test_sources_without_breakpoints_are_b_sources():
    clocks = bench.quadrature_clocks(0.7, 20e-12, breakpoints=False)
    assert "pulse(" not in clocks
    assert clocks.count("floor(") == 4
    for name in ("ci", "cib", "cq", "cqb"):
        assert f"\nv{name} {name}_s {name}_b 0\n" in clocks
    tx = bench.transmitter([1, 0, 1], 0.2e-9, breakpoints=False)
    assert "btxp txsp 0 v={pwl(time," in tx and "vtxp" not in tx
    code = bench.launched_code("c", [0, 127], [0.0, 1e-9], 0.7, breakpoints=False)
    assert code.count("bc") == 7 and "1.020000e-09" in code.splitlines()[0]


def _waves(tmp_path, name, body):
    from rajolo import spice
    deck = f"* {name}\n{body}\n.tran 1p 1.2n\n.control\nrun\nwrite w.raw v(ci_s) v(cqb_s) v(txsp)\nrusage time\n.endc\n.end\n"
    folder = tmp_path / name
    spice.run(deck, folder, "w")
    return spice.read_raw(folder / "w.raw")


def test_tables_give_the_pulse_and_pwl_waveforms(tmp_path):
    import shutil
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bits = [1, 0, 0, 1, 1, 0, 1]
    loads = "rlci ci 0 1k\nrlcqb cqb 0 1k\n"
    marked = _waves(tmp_path, "marked", bench.quadrature_clocks(0.7, 20e-12) + bench.transmitter(bits, 0.2e-9) + loads)
    table = _waves(tmp_path, "table", bench.quadrature_clocks(0.7, 20e-12, breakpoints=False)
                   + bench.transmitter(bits, 0.2e-9, breakpoints=False) + loads)
    # the marked run has a point at every corner, so it interpolates exactly
    for vec in ("v(ci_s)", "v(cqb_s)", "v(txsp)"):
        expected = np.interp(table["time"], marked["time"], marked[vec])
        assert np.max(np.abs(table[vec] - expected)) < 1e-6
    assert table["time"].size < marked["time"].size


def test_lane_instance_names_every_port_of_rx_lane_in_order():
    text = (ROOT / "spice" / "rx_lane.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.startswith(".subckt rx_lane "))
    ports = text[start].split()[2:]
    for line in text[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    lines = bench.lane_instance()
    end = next(i for i, line in enumerate(lines) if line.endswith(" rx_lane"))
    nodes = " ".join(line.lstrip("+") for line in lines[:end + 1]).split()[1:-1]
    assert nodes[-7:] == [f"vdd_{g}" for g in bench.SUPPLY_GROUPS] + ["0"]
    assert nodes[:-7] == ports[:-7] and len(nodes) == len(ports)
    loads = [line for line in lines[end + 1:] if line.startswith("cl")]
    assert len(loads) == 24 and loads[0] == "cldata0 data0 0 1f"
