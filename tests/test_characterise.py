# ==============================================================================
# test_characterise.py -- known answers for the model characterisation
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from rajolo import characterise as ch
from rajolo.characterise import CYCLE, STEP, UI, CharacteriseError

CASES = Path(__file__).resolve().parent / "cases" / "char"


# ------------------------------------------------------------------------------
# Boost codes and deck text
# ------------------------------------------------------------------------------
def test_boost_resets_read_from_the_package():
    assert ch.boost_resets(CASES / "rx_pkg_boost.sv") == (4, 2)


def test_boost_resets_fail_when_missing_or_repeated(tmp_path):
    text = (CASES / "rx_pkg_boost.sv").read_text()
    missing = tmp_path / "missing.sv"
    missing.write_text(text.replace("BOOST2_RESET", "BOOST9_RESET"))
    with pytest.raises(CharacteriseError):
        ch.boost_resets(missing)
    twice = tmp_path / "twice.sv"
    twice.write_text(text + text)
    with pytest.raises(CharacteriseError):
        ch.boost_resets(twice)
    with pytest.raises(CharacteriseError):
        ch.boost_resets(tmp_path / "nofile.sv")


def test_fill_replaces_fields_and_fails_on_one_left():
    assert ch.fill("a @X@ b @Y_2@", {"X": 1, "Y_2": "z"}) == "a 1 b z"
    with pytest.raises(CharacteriseError):
        ch.fill("a @X@ b @Y@", {"X": 1})


def test_rows_read_an_ngspice_log():
    log = (CASES / "threshold_log.txt").read_text()
    table = ch.rows(log, "threshold_row", 6)
    assert table.shape == (3, 6)
    assert table[1, 0] == 24
    assert table[1, 1] == pytest.approx(0.0589569)
    assert table[2, 0] == -36


@pytest.mark.parametrize("text", [
    "other 1 2\n",
    "row 1 2\n",
    "row 1 2 x\n",
    "row 1 2 nan\n",
])
def test_rows_fail_on_missing_short_garbled_or_non_finite(text):
    with pytest.raises(CharacteriseError):
        ch.rows(text, "row", 3)


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------
def triangle(t, start, rise, fall, peak):
    up = np.clip((t - start) / rise, 0, 1)
    down = np.clip((t - start - rise) / fall, 0, 1)
    return peak * (up - down)


def test_pulse_window_starts_a_lead_before_the_onset_and_drops_the_baseline():
    t = np.arange(0, 5e-9, 0.5e-12)
    launch = 0.2e-9
    early = 0.3 + triangle(t, 3.0e-9, 50e-12, 100e-12, 0.1)
    late = -0.2 + triangle(t, 3.02e-9, 40e-12, 60e-12, -0.4)
    t0, (a, b) = ch.pulse_window(t, [early, late], launch, dt=1e-12, lead=10e-12, length=0.5e-9)
    # onset at 1 % of the peak: 0.5 ps after 3.0 ns, then 10 ps of lead
    assert t0 == pytest.approx(3.0e-9 - 10e-12 - launch, abs=1.01e-12)
    assert a.size == b.size == 501
    assert abs(a[0]) < 1e-6 and abs(b[0]) < 1e-6
    assert a.max() == pytest.approx(0.1, rel=1e-3)
    peak_time = launch + t0 + np.argmax(a) * 1e-12
    assert peak_time == pytest.approx(3.05e-9, abs=1e-12)
    assert b.min() == pytest.approx(-0.4, rel=1e-3)


def test_pulse_window_fails_on_a_flat_signal_or_too_little_lead():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(CharacteriseError):
        ch.pulse_window(t, [np.full(t.size, 0.2)], 0.0)
    with pytest.raises(CharacteriseError):
        ch.pulse_window(t, [triangle(t, 5e-12, 20e-12, 20e-12, 1.0)], 0.0, lead=50e-12)


def test_linear_response_of_a_gain_and_a_delay():
    y = triangle(np.arange(300) * 1e-12, 50e-12, 10e-12, 30e-12, 1.0)
    n = ch.fft_length(y.size)
    f = np.fft.rfftfreq(n, 1e-12)
    h = 2.5 * np.exp(-2j * np.pi * f * 7e-12)
    out = ch.linear_response(y, 1e-12, h)
    assert np.argmax(out) == np.argmax(y) + 7
    assert out.max() == pytest.approx(2.5 * y.max(), rel=1e-6)
    with pytest.raises(CharacteriseError):
        ch.linear_response(y, 1e-12, h[:-1])


def test_transfer_bins_need_the_record_bins():
    samples, dt = 300, 1e-12
    n = ch.fft_length(samples)
    f = np.fft.rfftfreq(n, dt)[1:]
    h = (3.0 - 0.1j) * np.ones(f.size)
    bins = ch.transfer_bins(f, h, samples, dt)
    assert bins.size == n // 2 + 1
    assert bins[0] == 3.0
    with pytest.raises(CharacteriseError):
        ch.transfer_bins(f * 1.01, h, samples, dt)


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------
def test_summer_curve_gain_clip_and_end_slope():
    x = np.linspace(0.4, -0.4, 161)
    y = 0.35 * np.tanh(3.0 * x / 0.35)
    vin, vout, gain, clip, end = ch.summer_curve(x, y)
    assert np.all(np.diff(vin) > 0)
    assert gain == pytest.approx(3.0, rel=2e-3)
    assert clip == pytest.approx(0.35 * math.tanh(3.0 * 0.4 / 0.35), rel=1e-6)
    assert end < 0.01
    with pytest.raises(CharacteriseError):
        ch.summer_curve(x, -y)
    with pytest.raises(CharacteriseError):
        ch.summer_curve(x + 0.5, y)


def test_step_delay_averages_rise_and_fall():
    t = np.arange(0, 500e-12, 0.25e-12)
    vin = np.tanh((t - 100e-12) / 8e-12) - np.tanh((t - 300e-12) / 8e-12) - 1
    vout = np.tanh((t - 105e-12) / 8e-12) - np.tanh((t - 309e-12) / 8e-12) - 1
    assert ch.step_delay(t, vin, vout) == pytest.approx(7e-12, abs=0.05e-12)
    with pytest.raises(CharacteriseError):
        ch.step_delay(t, vin, np.full(t.size, -1.0))


def test_step_delay_ignores_start_at_zero_and_glitches():
    # the step starts at exactly zero and falls; the output wobbles through
    # zero early, then follows 7 ps (rise) and 9 ps (fall) late
    t = np.arange(0, 500e-12, 0.25e-12)
    vin = np.where(t < 25e-12, -t / 25e-12, -1.0)
    vin = vin + (np.tanh((t - 100e-12) / 8e-12) + 1) - (np.tanh((t - 300e-12) / 8e-12) + 1)
    vout = np.where(t < 25e-12, -t / 25e-12, -1.0) + 0.02 * np.sin(2 * np.pi * t / 2e-12) * (t < 3e-12)
    vout = vout + (np.tanh((t - 107e-12) / 8e-12) + 1) - (np.tanh((t - 309e-12) / 8e-12) + 1)
    assert ch.step_delay(t, vin, vout) == pytest.approx(8e-12, abs=0.05e-12)
    # swapped edges read as a negative or missing delay, never 8 ps
    with pytest.raises(CharacteriseError):
        ch.step_delay(t, vin, -vout)
    with pytest.raises(CharacteriseError):
        ch.step_delay(t, vin, np.zeros(t.size))
    with pytest.raises(CharacteriseError):
        ch.step_delay(t, vin, vout[:-1])


# ------------------------------------------------------------------------------
# Slicer aperture and trim
# ------------------------------------------------------------------------------
def test_aperture_lies_between_the_last_miss_and_the_first_seen():
    rng = np.random.default_rng(3)
    x = rng.uniform(-30e-12, 30e-12, 9)
    clock = 200e-12 + rng.normal(0, 0.01e-12, 9)
    tries = np.column_stack([x, clock + x, clock, (x > 3.3e-12).astype(float)])
    centre, width = ch.aperture(tries)
    before, after = x[x <= 3.3e-12].max(), x[x > 3.3e-12].min()
    assert centre == pytest.approx((before + after) / 2, abs=0.02e-12)
    assert before - 0.02e-12 < 3.3e-12 < after + 0.02e-12
    assert ch.aperture(tries[::-1])[0] == pytest.approx(centre)


def test_aperture_fails_on_one_sided_or_overlapping_tries():
    seen = np.array([[0, 1e-12, 0, 1], [0, 2e-12, 0, 1]])
    with pytest.raises(CharacteriseError):
        ch.aperture(seen)
    overlap = np.array([[0, 1e-12, 0, 1], [0, 2e-12, 0, 0]])
    with pytest.raises(CharacteriseError):
        ch.aperture(overlap)
    with pytest.raises(CharacteriseError):
        ch.aperture(np.zeros((2, 3)))


def test_thresholds_take_the_driver_level_and_list_misses():
    table = [[24, 0.0600, 0.0602, 0.0560, 0.0562, 0],
             [-36, -0.0990, -0.0980, -0.0930, -0.0920, 0],
             [48, 0.0664, 0.0665, 0.0622, 0.0, 1]]
    out, missed = ch.thresholds(table)
    assert out == {24: pytest.approx(0.0601), -36: pytest.approx(-0.0985)}
    assert missed == [48]
    with pytest.raises(CharacteriseError):
        ch.thresholds([[24, 0.0600, 0.0602, 0.0562, 0.0560, 0]])
    with pytest.raises(CharacteriseError):
        ch.thresholds([[24, 0.0600, 0.0602, 0.0562, 0.0560]])


def test_ladder_needs_every_code_once():
    codes = np.arange(-127, 128)
    volts = 1.1e-3 * codes
    table = ch.ladder(codes[::-1], volts[::-1])
    assert table[-127] == pytest.approx(-0.1397) and table[5] == pytest.approx(5.5e-3)
    with pytest.raises(CharacteriseError):
        ch.ladder(codes[1:], volts[1:])
    with pytest.raises(CharacteriseError):
        ch.ladder(np.append(codes, 3), np.append(volts, 0))


def expansive(v):
    return 2.0 * v + 40.0 * v ** 3


def synthetic_trim(scale=1.0):
    volts = {c: 1.1e-3 * c for c in range(-127, 128)}
    measured = {c: scale * expansive(volts[c]) for c in ch.TRIM_KNOTS + ch.TRIM_CHECKS}
    return volts, measured


def test_trim_table_follows_an_odd_expansive_curve():
    volts, measured = synthetic_trim()
    codes, table, errors = ch.trim_table(volts, measured)
    assert list(codes) == list(range(-127, 128))
    truth = np.array([expansive(volts[c]) for c in codes])
    assert np.max(np.abs(table - truth)) < 0.05e-3
    assert table[127] == pytest.approx(0.0)
    assert set(errors) == set(ch.TRIM_CHECKS)
    assert max(abs(e) for e in errors.values()) < 0.05e-3
    # the step grows with the code
    assert table[127 + 127] - table[126 + 127] > 2 * (table[128] - table[127])


def test_trim_records_fail_on_an_odd_check_that_misses():
    data = synthetic_trim()
    edge = synthetic_trim(0.8)
    records, worst = ch.trim_records(data, edge)
    assert worst < 0.05e-3
    assert records["trim_edge_v"][254] == pytest.approx(0.8 * records["trim_data_v"][254])
    volts, measured = synthetic_trim()
    measured[-36] += 2e-3
    with pytest.raises(CharacteriseError):
        ch.trim_records((volts, measured), edge)
    del measured[48]
    with pytest.raises(CharacteriseError):
        ch.trim_table(volts, measured)


def test_trim_plan_seeds_brackets_from_the_knot_below():
    volts = {c: 1.1e-3 * c for c in range(-127, 128)}
    plan = ch.trim_plan(volts)
    codes = [float(w.strip("()")) for w in plan["CODES"].split()]
    refs = [float(w.strip("()")) for w in plan["REFS"].split()]
    assert codes[:6] == sorted(ch.TRIM_KNOTS)
    assert refs[0] == -1 and refs[1] == 0
    assert refs[codes.index(-36)] == codes.index(24)
    wide = ch.trim_plan(volts, [48, -86])
    assert [float(w.strip("()")) for w in wide["LOWS"].split()] == [-ch.TRIM_FLOOR, -ch.TRIM_WIDE]


def test_threshold_deck_clocks_through_the_buffer_with_its_own_line_pins(tmp_path):
    runner = ch.Runner("", "", "tt", tmp_path, 0.7)
    pins = {"c_clkd": 0.4e-15, "c_clkdb": 0.6e-15, "c_clkx": 0.5e-15, "c_clkxb": 0.7e-15}
    data = runner.buffer_fields(pins)
    edge = runner.buffer_fields(pins, edge=True)
    assert (data["C_CLKD"], data["C_CLKDB"]) == ("4.0000e-16", "6.0000e-16")
    assert (edge["C_CLKD"], edge["C_CLKDB"]) == ("5.0000e-16", "7.0000e-16")

    fields = dict(data, VCM="0.54", DRIVER="", COMPANION="", DUT_OUTPUTS="", STEPS=8, EDGE_NO=2, BELOW=0.08,
                  ABOVE=0.25, FLOOR=5e-4, READ_AFTER="3e-11", STOP="2.5e-10")
    fields.update(ch.trim_plan({c: 1.1e-3 * c for c in range(-127, 128)}))
    deck = ch.fill((ch.DECKS / "trim_threshold.cir").read_text(), fields)
    assert "xbuf    cp cn clk ckn ckd ckdb vdd vdd 0 clk_buf" in deck
    assert "rck" not in deck
    del fields["C_LINE_N"]
    with pytest.raises(CharacteriseError):
        ch.fill((ch.DECKS / "trim_threshold.cir").read_text(), fields)


def test_first_order_tau_of_a_step():
    t = np.linspace(0, 60e-9, 6001)
    v = np.where(t < 1e-9, 0.0, 0.05 * (1 - np.exp(-(t - 1e-9) / 4.5e-9)))
    v += np.where(t < 1e-9, 0.0, -0.002 * np.exp(-(t - 1e-9) / 0.1e-9))
    assert ch.first_order_tau(t, v, 1e-9) == pytest.approx(4.5e-9, rel=0.02)
    assert ch.first_order_tau(t, -v, 1e-9) == pytest.approx(4.5e-9, rel=0.02)
    with pytest.raises(CharacteriseError):
        ch.first_order_tau(t, np.zeros(t.size), 1e-9)
    with pytest.raises(CharacteriseError):
        ch.first_order_tau(t, v, -1e-9)


# ------------------------------------------------------------------------------
# Interpolator sweep
# ------------------------------------------------------------------------------
def test_sweep_plan_launches_a_quarter_cycle_later_at_each_quadrant_step():
    codes, launches = ch.sweep_plan(settle=2, holds=(8,))
    assert codes[:4] == [0, 0, 0, 1]
    assert codes[-1] == 0 and codes.count(8) == 2
    assert sorted(set(codes)) == list(range(128))
    gaps = np.diff(launches[1:]) / CYCLE
    steps = [j for j in range(2, len(codes)) if ch.quadrant(codes[j - 1]) != ch.quadrant(codes[j - 2])]
    for j in range(2, len(codes)):
        want = 1.25 if j in steps else 1.0
        assert gaps[j - 2] == pytest.approx(want)
    # the step from 127 back to 0 comes with the last slot
    assert len(steps) == 3


START_UP = np.array([11, 0.9, 0.06, 0.004]) * 1e-12


def synthetic_sweep(phase, offset, lag, holds=ch.SWEEP_HOLDS, drop=None, late=None):
    """Edges of one line, one a cycle from time zero, the first ones late as
    after an operating point; the code of slot j shows from cycle j + lag on,
    and with late, only by that fraction in its first cycle."""
    codes, launches = ch.sweep_plan(ch.SWEEP_SETTLE, holds)
    cycles = len(codes) + lag + 2
    shown = [codes[max(n - lag, 0)] if n - lag < len(codes) else codes[-1] for n in range(cycles)]
    edges = [offset + n * CYCLE + phase[c] for n, c in enumerate(shown)]
    if late is not None:
        for n in range(1, cycles):
            if shown[n] != shown[n - 1]:
                edges[n] -= (1 - late) * (phase[shown[n]] - phase[shown[n - 1]])
    edges = np.array(edges)
    edges[:START_UP.size] += START_UP
    if drop is not None:
        edges = np.delete(edges, drop)
    return edges, codes, launches


def test_code_edges_and_table_recover_each_code():
    rng = np.random.default_rng(5)
    phase = np.arange(128) * STEP + rng.normal(0, 0.3e-12, 128)
    for offset, lag in ((140e-12, 2), (60e-12, 3)):
        edges, codes, launches = synthetic_sweep(phase, offset, lag)
        table, holds = ch.code_table(ch.code_edges(edges, codes, launches), codes)
        got = (table - offset) % CYCLE
        assert np.allclose(got, phase % CYCLE, atol=1e-16)
        assert sorted(holds) == sorted(ch.SWEEP_HOLDS)
        assert np.allclose(list(holds.values()), 0.0, atol=1e-16)


def test_code_edges_fail_on_a_lost_edge_or_no_step():
    phase = np.arange(128) * STEP
    edges, codes, launches = synthetic_sweep(phase, 140e-12, 2, drop=60)
    with pytest.raises(CharacteriseError):
        ch.code_edges(edges, codes, launches)
    edges, codes, launches = synthetic_sweep(np.zeros(128), 140e-12, 2)
    with pytest.raises(CharacteriseError):
        ch.code_edges(edges, codes, launches)


def test_code_table_fails_when_a_code_shows_a_cycle_late():
    phase = np.arange(128) * STEP
    edges, codes, launches = synthetic_sweep(phase, 140e-12, 2, late=0.2)
    with pytest.raises(CharacteriseError):
        ch.code_table(ch.code_edges(edges, codes, launches), codes)
    # late carries alone are taken in their second cycle and pass
    carry = phase.copy()
    edges, codes, launches = synthetic_sweep(carry, 140e-12, 2)
    for j in range(1, len(codes)):
        if codes[j] % ch.SWEEP_CARRY == 0 and codes[j] != codes[j - 1]:
            edges[j + 2] -= 0.6 * STEP
    table, holds = ch.code_table(ch.code_edges(edges, codes, launches), codes)
    assert holds[16] == pytest.approx(0.6 * STEP, rel=1e-6)
    assert (table[16] - 140e-12) % CYCLE == pytest.approx(phase[16], abs=1e-16)
    edges, codes, launches = synthetic_sweep(phase, 140e-12, 2, late=0.9)
    table, holds = ch.code_table(ch.code_edges(edges, codes, launches), codes)
    assert max(abs(d) for d in holds.values()) == pytest.approx(0.1 * STEP, rel=1e-6)
    # a held code takes its settled second cycle, the others their first
    got = (table - 140e-12) % CYCLE
    assert got[32] == pytest.approx(phase[32], abs=1e-16)
    assert got[33] == pytest.approx(phase[33] - 0.1 * STEP, abs=1e-16)


def test_clock_tables_add_offsets_and_apertures():
    even = 1e-9 + np.arange(128) * 2 * CYCLE + np.arange(128) * STEP
    odd = even + UI + 0.5e-12
    sweep = {"even": even, "odd": odd, "even_before": 473e-12, "odd_before": 390e-12}
    paths = {"even": 473.2e-12, "odd": 389.9e-12, "path_even": 1.5e-12, "path_odd": -0.7e-12}
    tables, offsets = ch.clock_tables(sweep, paths, {"data": 3.3e-12, "edge": 3.1e-12})
    assert offsets["sweep_even"] == pytest.approx(0.2e-12, abs=1e-16)
    assert offsets["sweep_odd"] == pytest.approx(-0.1e-12, abs=1e-16)
    assert offsets["path_even"] == 1.5e-12 and offsets["path_odd"] == -0.7e-12
    first = ch.CLOCK_FIRST_RISE
    assert tables["inst_data_even"][5] == pytest.approx((even[5] + 0.2e-12 + 3.3e-12 - first) % CYCLE)
    assert tables["inst_data_odd"][9] == pytest.approx((odd[9] - 0.1e-12 + 3.3e-12 - first) % CYCLE)
    assert tables["inst_edge_even"][2] == pytest.approx((even[2] + 0.2e-12 + 1.5e-12 + 3.1e-12 - first) % CYCLE)
    assert tables["inst_edge_odd"][7] == pytest.approx((odd[7] - 0.1e-12 - 0.7e-12 + 3.1e-12 - first) % CYCLE)


def test_step_range_and_spacing_worst_in_both_orders():
    even = (np.arange(128) * STEP) % CYCLE
    even[40] += 0.4e-12
    low, high = ch.step_range(even)
    assert low == pytest.approx(STEP - 0.4e-12) and high == pytest.approx(STEP + 0.4e-12)
    odd = (even + UI) % CYCLE
    odd[3] += 2e-12
    odd[90] -= 1e-12
    for e, o in ((even, odd), (even[::-1], odd[::-1])):
        worst, smallest, largest = ch.spacing_worst(e, o)
        assert worst == pytest.approx(UI + 2e-12)
        assert smallest == pytest.approx(UI - 1e-12) and largest == pytest.approx(UI + 2e-12)


def test_last_before_and_path_offset():
    data = 140e-12 + np.arange(5) * CYCLE + np.array([11, 0.8, 0.06, 0.004, 0]) * 1e-12
    assert ch.last_before(data, 500e-12)[0] == data[2]
    assert list(ch.last_before(data, 500e-12, 2)) == list(data[1:3])
    with pytest.raises(CharacteriseError):
        ch.last_before(data, 150e-12, 2)
    edge = data + 0.36e-12
    assert ch.path_offset(data, edge, 500e-12) == pytest.approx(0.36e-12)
    assert ch.path_offset(edge, data, 500e-12) == pytest.approx(-0.36e-12)
    parting = edge + np.arange(5) * 0.1e-12
    with pytest.raises(CharacteriseError):
        ch.path_offset(data, parting, 500e-12)


# ------------------------------------------------------------------------------
# Assembly and parameter file
# ------------------------------------------------------------------------------
def synthetic_parts():
    samples = ch.PULSE_SAMPLES
    t = np.arange(samples) * ch.PULSE_DT
    pulse = {"t0": 2.9e-9, "in": triangle(t, 200e-12, 40e-12, 80e-12, 0.15),
             "pad": triangle(t, 190e-12, 40e-12, 90e-12, 0.08),
             "out_full": triangle(t, 203e-12, 40e-12, 80e-12, 0.33)}
    n = ch.fft_length(samples)
    f = np.fft.rfftfreq(n, ch.PULSE_DT)
    x = np.linspace(-0.4, 0.4, 161)
    codes = np.arange(32)
    summer = {"in": x, "out": 0.4 * np.tanh(2.0 * x / 0.4), "gain": 2.0, "clip": 0.4, "end_gain": 0.02,
              "delay": 4e-12, "h1_balanced": 2.5e-3 * codes, "h1_steered": 2.2e-3 * codes,
              "transfer": 2.0 * np.exp(-2j * np.pi * f * 3e-12)}
    even = 1e-9 + np.arange(128) * 2 * CYCLE + np.arange(128) * STEP
    sweep = {"even": even, "odd": even + UI, "even_holds": {8: 0.05e-12, 32: -0.4e-12, 47: -0.08e-12},
             "odd_holds": {0: 0.3e-12, 111: 0.02e-12}, "even_before": 473e-12, "odd_before": 390e-12}
    paths = {"even": 473e-12, "odd": 390e-12, "path_even": 0.0, "path_odd": 0.0}
    return pulse, summer, sweep, paths


def test_assemble_gives_every_record_and_the_datasheet_figures():
    pulse, summer, sweep, paths = synthetic_parts()
    records, fig = ch.assemble(0.7, (3, 3), pulse, summer, sweep, paths, {"data": 3e-12, "edge": 3e-12},
                               (synthetic_trim(), synthetic_trim(0.8)), 4.5e-9, 0.81)
    ch.check_records(records)
    assert np.argmax(records["pulse_out"]) == np.argmax(pulse["in"]) + 3
    assert fig["char_h0_mv"] == pytest.approx(300, rel=1e-3)
    assert fig["char_trim_lsb_mv"] == pytest.approx(1e3 * expansive(1.1e-3), rel=1e-3)
    assert fig["char_trim_range_pos_mv"] == pytest.approx(1e3 * expansive(0.1397), rel=1e-3)
    assert fig["char_trim_range_neg_mv"] == pytest.approx(-1e3 * expansive(0.1397), rel=1e-3)
    assert fig["char_trim_tau_ns"] == pytest.approx(4.5)
    assert fig["char_kick_gain"] == pytest.approx(0.81)
    assert list(records["slicer_kick_gain"]) == [0.81]
    assert fig["char_settle_even_ps"] == pytest.approx(0.08)
    assert fig["char_settle_carry_even_ps"] == pytest.approx(0.4)
    assert fig["char_settle_odd_ps"] == pytest.approx(0.02)
    assert fig["char_settle_carry_odd_ps"] == pytest.approx(0.3)
    assert fig["char_spacing_ps"] == pytest.approx(UI * 1e12)
    assert fig["char_inst_step_min_ps"] == pytest.approx(STEP * 1e12)
    assert all(math.isfinite(v) for v in fig.values())


def some_records():
    pulse, summer, sweep, paths = synthetic_parts()
    records, _ = ch.assemble(0.7, (3, 3), pulse, summer, sweep, paths, {"data": 3e-12, "edge": 3e-12},
                             (synthetic_trim(), synthetic_trim(0.8)), 4.5e-9, 0.81)
    return records


def test_params_round_trip(tmp_path):
    records = some_records()
    path = tmp_path / "params.txt"
    ch.write_params(path, records, ["made by a test"])
    text = path.read_text()
    assert text.startswith("# made by a test\ncorner_vdd 1 0.7\n")
    back = ch.read_params(path)
    for name, values in records.items():
        assert np.allclose(back[name], np.asarray(values, dtype=float), rtol=1e-8, atol=0)


def test_params_writer_refuses_bad_records(tmp_path):
    records = some_records()
    short = dict(records, inst_data_odd=records["inst_data_odd"][:-1])
    with pytest.raises(CharacteriseError):
        ch.write_params(tmp_path / "p.txt", short)
    uneven = dict(records, pulse_out=records["pulse_out"][:-1])
    with pytest.raises(CharacteriseError):
        ch.write_params(tmp_path / "p.txt", uneven)
    for name in ("trim_tau", "slicer_kick_gain"):
        missing = {k: v for k, v in records.items() if k != name}
        with pytest.raises(CharacteriseError):
            ch.write_params(tmp_path / "p.txt", missing)
    bad = dict(records, summer_delay=[float("inf")])
    with pytest.raises(CharacteriseError):
        ch.write_params(tmp_path / "p.txt", bad)
    extra = dict(records, spare=[1.0])
    with pytest.raises(CharacteriseError):
        ch.write_params(tmp_path / "p.txt", extra)


@pytest.mark.parametrize("edit", [
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("trim_tau ")),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("slicer_kick_gain ")),
    lambda t: t.replace("slicer_noise 1 ", "slicer_noise 2 "),
    lambda t: t.replace("summer_delay 1 4e-12", "summer_delay 1 nan"),
    lambda t: t.replace("ui 1 ", "ui x "),
    lambda t: t + "ui 1 8.3e-11\n",
    lambda t: t.replace("boost 2 3 3", "boost 1 3"),
])
def test_params_reader_fails_on_missing_short_or_non_finite(tmp_path, edit):
    path = tmp_path / "params.txt"
    ch.write_params(path, some_records())
    path.write_text(edit(path.read_text()))
    with pytest.raises(CharacteriseError):
        ch.read_params(path)



def test_characterise_hands_the_data_aperture_to_the_kick_job(monkeypatch, tmp_path):
    pulse, summer, sweep, paths = synthetic_parts()
    seen = {}

    def kick(self, op, pins, aperture):
        seen["aperture"] = aperture
        return 0.83, 0.2e-3

    parts = {
        "operating_point": lambda self, b1, b2: {"ctle_cm": 0.53, "summer_cm": 0.54},
        "clock_pins": lambda self, op: {"c_clkd": 0.5e-15, "c_clkdb": 0.6e-15, "c_clkx": 0.5e-15,
                                        "c_clkxb": 0.5e-15, "c_slicer": 0.9e-15},
        "sweep": lambda self, op, pins: sweep,
        "summer": lambda self, op: dict(summer, rout=1.9e3),
        "pulse": lambda self, b1, b2: pulse,
        "trim": lambda self, op, pins, name, resistance=None: synthetic_trim(1.0 if name == "data" else 0.8),
        "paths": lambda self, op, pins: paths,
        "aperture": lambda self, op, pins, edge: (3.5e-12 if edge else 3e-12, 0.1e-12),
        "trim_settle": lambda self, common: 4.5e-9,
        "kick": kick,
    }
    for name, method in parts.items():
        monkeypatch.setattr(ch.Runner, name, method)
    fig = ch.characterise("* header\n", "", "tt", tmp_path, 0.7, 3, 3)
    assert seen["aperture"] == pytest.approx(3e-12)
    assert fig["char_kick_gain"] == pytest.approx(0.83)
    assert fig["char_kick_fit_mv"] == pytest.approx(0.2)
    assert list(ch.read_params(tmp_path / ch.PARAMS)["slicer_kick_gain"]) == [0.83]
