# ==============================================================================
# test_bench_sources.py -- PRBS7, transmitter, dither and code sources
# ==============================================================================
import numpy as np
import pytest

from rajolo import bench, prbs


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
