# ==============================================================================
# test_summer.py -- summer linearity, h1 tables and register values
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import summer  # noqa: E402
from rajolo.measure import MeasureError  # noqa: E402

VIN = np.linspace(-0.4, 0.4, 801)


def tanh_curve(amplitude, scale, offset=0.0):
    return VIN, amplitude * np.tanh(scale * (VIN - offset))


# ------------------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------------------
def test_incremental_gain_of_a_tanh():
    vin, vout = tanh_curve(0.3, 10.0)
    assert summer.incremental_gain(vin, vout, 0.0) == pytest.approx(3.0, rel=1e-4)
    level = 0.08
    expected = 3.0 / np.cosh(10.0 * level) ** 2
    assert summer.incremental_gain(vin, vout, level) == pytest.approx(expected, rel=1e-3)
    assert summer.incremental_gain(vin, vout, -level) == pytest.approx(expected, rel=1e-3)


def test_incremental_gain_fails_outside_the_sweep_and_on_garbled_curves():
    vin, vout = tanh_curve(0.3, 10.0)
    with pytest.raises(MeasureError):
        summer.incremental_gain(vin, vout, 0.5)
    with pytest.raises(MeasureError):
        summer.incremental_gain(vin[::-1], vout[::-1], 0.0)
    bad = vout.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        summer.incremental_gain(vin, bad, 0.0)
    with pytest.raises(MeasureError):
        summer.incremental_gain(vin, vout[:-1], 0.0)


def test_linearity_is_the_worst_tap_state_in_both_orders():
    zero = tanh_curve(0.3, 10.0)
    soft = tanh_curve(0.3, 10.0)
    hard = tanh_curve(0.3, 10.0, offset=-0.03)   # compresses earlier for a one
    level = 0.06
    expected = 100 / np.cosh(10.0 * (level + 0.03)) ** 2
    for order in ([soft, hard], [hard, soft]):
        gain0, pct = summer.linearity_pct(zero, level, order)
        assert gain0 == pytest.approx(3.0, rel=1e-4)
        assert pct == pytest.approx(expected, rel=1e-3)


def test_linearity_judges_the_zeros_as_well_as_the_ones():
    zero = tanh_curve(0.3, 10.0)
    shifted = tanh_curve(0.3, 10.0, offset=0.03)   # compresses earlier for a zero
    _, pct = summer.linearity_pct(zero, 0.06, [shifted])
    assert pct == pytest.approx(100 / np.cosh(10.0 * 0.09) ** 2, rel=1e-3)


def test_linearity_needs_a_level_and_a_tap_curve():
    zero = tanh_curve(0.3, 10.0)
    with pytest.raises(MeasureError):
        summer.linearity_pct(zero, 0.0, [zero])
    with pytest.raises(MeasureError):
        summer.linearity_pct(zero, 0.05, [])
    flat = (VIN, np.zeros_like(VIN))
    with pytest.raises(MeasureError):
        summer.linearity_pct(flat, 0.05, [zero])


# ------------------------------------------------------------------------------
# Tap tables
# ------------------------------------------------------------------------------
def rows_text(step=2.5e-3, steered=(1.0, 1.0), codes=32):
    """Log rows as the h1 deck prints them, with the main pair's own output
    added to every state."""
    lines = ["Circuit: summer h1", "Doing analysis at TEMP = 25.000000"]
    for code in range(codes):
        h = step * code
        values = [h, -h,
                  0.3 + steered[0] * h, 0.3 - steered[0] * h,
                  -0.3 + steered[1] * h, -0.3 - steered[1] * h]
        lines.append("tap_row " + str(code) + " " + " ".join(f"{v:.6g}" for v in values))
    return "\n".join(lines) + "\n"


def test_tap_rows_and_tables_recover_a_known_step():
    rows = summer.tap_rows(rows_text())
    balanced, plus, minus = summer.h1_tables(rows)
    assert balanced[1] == pytest.approx(2.5e-3)
    assert balanced[31] == pytest.approx(77.5e-3)
    assert plus[31] == pytest.approx(77.5e-3)
    assert minus[10] == pytest.approx(25e-3)


def test_tap_rows_fail_on_missing_garbled_or_repeated_rows():
    text = rows_text()
    with pytest.raises(MeasureError):
        summer.tap_rows(text.replace("tap_row 17 ", "tap_rox 17 "))
    with pytest.raises(MeasureError):
        summer.tap_rows(text.replace("tap_row 5 0.0125", "tap_row 5 garbage"))
    with pytest.raises(MeasureError):
        summer.tap_rows(text.replace("tap_row 6 ", "tap_row 5 "))
    with pytest.raises(MeasureError):
        summer.tap_rows(text + "tap_row 3 1 2 3\n")
    with pytest.raises(MeasureError):
        summer.tap_rows("")


def test_deviation_picks_the_worst_table_in_both_orders():
    balanced, _, _ = summer.h1_tables(summer.tap_rows(rows_text()))
    low = balanced * 0.93
    high = balanced * 1.04
    for order in ([low, high], [high, low]):
        pct, code, signed = summer.h1_deviation_pct(balanced, order)
        assert pct == pytest.approx(7.0, rel=1e-6)
        assert signed == pytest.approx(-7.0, rel=1e-6)
        assert code >= summer.FIRST_CODE


def test_deviation_finds_the_worst_code_and_ignores_codes_below_the_first():
    balanced = np.arange(32) * 2.5e-3
    steered = balanced.copy()
    steered[2] *= 0.5                  # below the judged codes
    steered[20] *= 0.88
    pct, code, signed = summer.h1_deviation_pct(balanced, [steered])
    assert (round(pct, 6), code, round(signed, 6)) == (12.0, 20, -12.0)


def test_deviation_from_a_steered_half_of_the_current():
    rows = summer.tap_rows(rows_text(steered=(0.5, 1.0)))
    balanced, plus, minus = summer.h1_tables(rows)
    pct, _, signed = summer.h1_deviation_pct(balanced, [plus, minus])
    assert pct == pytest.approx(50.0)
    assert signed == pytest.approx(-50.0)


def test_deviation_fails_on_a_dead_or_mismatched_table():
    balanced = np.arange(32) * 2.5e-3
    with pytest.raises(MeasureError):
        summer.h1_deviation_pct(np.zeros(32), [balanced])
    with pytest.raises(MeasureError):
        summer.h1_deviation_pct(balanced, [balanced[:20]])
    with pytest.raises(MeasureError):
        summer.h1_deviation_pct(balanced, [])


def test_h1_codes_on_the_table():
    balanced = np.arange(32) * 2.5e-3
    assert summer.h1_codes(15e-3, balanced) == pytest.approx(6.0)
    assert summer.h1_codes(16.25e-3, balanced) == pytest.approx(6.5)
    assert summer.h1_codes(-5e-3, balanced) == pytest.approx(-2.0)
    assert summer.h1_codes(85e-3, balanced) == pytest.approx(34.0)
    bumpy = balanced.copy()
    bumpy[9] = bumpy[8]
    with pytest.raises(MeasureError):
        summer.h1_codes(15e-3, bumpy)
    with pytest.raises(MeasureError):
        summer.h1_codes(15e-3, [])


def test_tap_for_picks_the_nearest_code():
    tap_of = summer.tap_for(np.arange(32) * 2.5e-3)
    assert tap_of(16.0e-3) == pytest.approx(15e-3)
    assert tap_of(-3e-3) == 0.0
    assert tap_of(0.2) == pytest.approx(77.5e-3)


# ------------------------------------------------------------------------------
# Register reset values
# ------------------------------------------------------------------------------
PACKAGE = """
  localparam logic [2:0]  BOOST1_RESET         = 3'd2;
  localparam logic [2:0]  BOOST2_RESET         = 3'd6;
"""


def test_boost_reset_reads_both_values_in_order():
    assert summer.boost_reset(PACKAGE) == (2, 6)
    swapped = PACKAGE.replace("3'd2", "3'dX").replace("3'd6", "3'd2").replace("3'dX", "3'd6")
    assert summer.boost_reset(swapped) == (6, 2)


def test_boost_reset_fails_on_a_missing_garbled_or_repeated_value():
    with pytest.raises(summer.SummerError):
        summer.boost_reset(PACKAGE.replace("BOOST2_RESET", "BOOST3_RESET"))
    with pytest.raises(summer.SummerError):
        summer.boost_reset(PACKAGE.replace("3'd6", "3'd9"))
    with pytest.raises(summer.SummerError):
        summer.boost_reset(PACKAGE + PACKAGE)
    with pytest.raises(summer.SummerError):
        summer.boost_reset("")
