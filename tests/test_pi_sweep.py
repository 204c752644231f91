# ==============================================================================
# test_pi_sweep.py -- known answers for the interpolator sweep figures
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pi_sweep  # noqa: E402
import review  # noqa: E402
from rajolo import bench  # noqa: E402
from rajolo.clocks import ClockError  # noqa: E402

VDD = 0.7
CYCLE = bench.CYCLE
STEP = CYCLE / 128
EDGE = 12e-12
WORDS = pi_sweep.plan()
RISES, FALLS, LAUNCHES = pi_sweep.timing(WORDS)
STOP = pi_sweep.stop_time(FALLS)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def test_every_step_is_one_code():
    codes = np.array([code for code, _ in WORDS])
    moves = (np.diff(codes) + 64) % 128 - 64
    assert set(np.unique(moves)) == {-1, 0, 1}
    assert np.count_nonzero(moves == 0) == pi_sweep.SETTLE_WORDS - 1


@pytest.mark.parametrize("boundary", pi_sweep.BOUNDARIES)
def test_every_boundary_is_crossed_both_ways_at_every_offset(boundary):
    low = (boundary - 1) % 128
    up, down = set(), set()
    for (before, _), (after, offset) in zip(WORDS, WORDS[1:]):
        if (before, after) == (low, boundary):
            up.add(round(offset * 1e12, 3))
        if (before, after) == (boundary, low):
            down.add(round(offset * 1e12, 3))
    wanted = {round(offset * 1e12, 3) for offset in pi_sweep.BOUNDARY_OFFSETS}
    assert wanted <= up and wanted <= down


def test_every_code_is_held_and_swept_both_ways():
    codes = [code for code, _ in WORDS]
    assert set(codes) == set(range(128))
    assert codes[-128:] == list(range(127, -1, -1))


def test_ld_falls_at_the_planned_phase_of_the_quadrant_in_force():
    # word 2 steps 1 to 2 with quadrant 0 in force; the 64 to 63 crossings
    # are taken with quadrant 2 in force, after the rise of cqb
    first = (FALLS[2] - pi_sweep.CLOCK_FIRST_RISE - CYCLE / 4 - WORDS[2][1]) / CYCLE
    assert first == pytest.approx(round(first), abs=1e-9)
    for k in range(1, len(WORDS)):
        if (WORDS[k - 1][0], WORDS[k][0]) == (64, 63):
            cycles = (FALLS[k] - pi_sweep.CLOCK_FIRST_RISE - 3 * CYCLE / 4 - WORDS[k][1]) / CYCLE
            assert cycles == pytest.approx(round(cycles), abs=1e-9)


def test_ld_runs_at_the_word_clock_and_the_code_follows_its_rise():
    assert np.allclose(FALLS - RISES, bench.WORD / 2)
    assert np.allclose(LAUNCHES - RISES, 40e-12)
    periods = np.diff(RISES)
    assert np.all(np.abs(periods - bench.WORD) <= CYCLE + 1e-15)
    assert np.all(RISES[1:] - FALLS[:-1] >= 3 * CYCLE)


# ------------------------------------------------------------------------------
# Waveforms with known answers
# ------------------------------------------------------------------------------
def unwrapped_codes(words=WORDS):
    codes = np.array([code for code, _ in words])
    moves = (np.diff(codes) + 64) % 128 - 64
    return np.concatenate([[codes[0]], codes[0] + np.cumsum(moves)])


def code_at(times, words=WORDS):
    """Unwrapped code in force at each time: each code acts 200 ps after ld falls."""
    falls = pi_sweep.timing(words)[1]
    codes = unwrapped_codes(words)
    index = np.searchsorted(falls + 200e-12, times, side="right") - 1
    return np.where(index < 0, codes[0], codes[np.clip(index, 0, None)])


def clock(t, rises, duty):
    points = []
    for rise in rises:
        fall = rise + duty * CYCLE
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels, left=0.0, right=0.0)


def placed(nominal, words=WORDS):
    """Edges that carry the code in force 60 ps before each edge."""
    edges = nominal.copy()
    for _ in range(4):
        edges = nominal + STEP * code_at(edges - 60e-12, words)
    return edges


def edge_times(spacing, stop=STOP, words=WORDS):
    count = int(stop / CYCLE) + 2
    nominal = 20e-12 + CYCLE * np.arange(count)
    return placed(nominal, words), placed(nominal + spacing, words)


def waves(even, odd, stop=STOP):
    t = np.arange(0.0, stop, 0.5e-12)
    return {"time": t, "v(sp)": clock(t, even, 0.44), "v(sn)": clock(t, odd, 0.56)}


@pytest.fixture(scope="module")
def short_spacing():
    return pi_sweep.figures(waves(*edge_times(74.65e-12)), VDD)


def test_known_spacing_over_the_sweep(short_spacing):
    # a pair with a code step between its edges is one step off, either way
    low, high = short_spacing["pi_spacing_min_ps"], short_spacing["pi_spacing_max_ps"]
    assert low == pytest.approx(74.65 - STEP * 1e12, abs=0.02)
    assert high == pytest.approx(74.65 + STEP * 1e12, abs=0.02)
    assert short_spacing["pi_irregular_cycles"] == 0
    assert short_spacing["pi_words"] == len(WORDS)


def test_periods_show_one_step_either_way(short_spacing):
    for clock_name in ("pi", "pi_sn"):
        assert short_spacing[f"{clock_name}_period_min_ps"] == pytest.approx((CYCLE - STEP) * 1e12, abs=0.02)
        assert short_spacing[f"{clock_name}_period_max_ps"] == pytest.approx((CYCLE + STEP) * 1e12, abs=0.02)


def test_swapped_clocks_give_the_other_half():
    found = waves(*edge_times(74.65e-12))
    found["v(sp)"], found["v(sn)"] = found["v(sn)"], found["v(sp)"]
    figures = pi_sweep.figures(found, VDD)
    assert figures["pi_spacing_min_ps"] == pytest.approx(CYCLE * 1e12 - 74.65 - STEP * 1e12, abs=0.02)
    assert figures["pi_spacing_max_ps"] == pytest.approx(CYCLE * 1e12 - 74.65 + STEP * 1e12, abs=0.02)


def test_a_lost_sp_edge_is_counted():
    # the lane's fault: sp stays high over one edge, a period of two cycles
    even, odd = edge_times(83.3e-12)
    lost = np.delete(even, 150)
    figures = pi_sweep.figures(waves(lost, odd), VDD)
    assert figures["pi_irregular_cycles"] == 2
    assert figures["pi_period_max_ps"] == pytest.approx(2 * CYCLE * 1e12, abs=2 * STEP * 1e12)
    assert not review.judge_r4(figures)[0]


def test_a_doubled_sn_edge_is_counted():
    even, odd = edge_times(83.3e-12)
    doubled = np.sort(np.append(odd, odd[200] + 0.45 * CYCLE))
    t = np.arange(0.0, STOP, 0.25e-12)
    found = {"time": t, "v(sp)": clock(t, even, 0.44), "v(sn)": clock(t, doubled, 0.3)}
    figures = pi_sweep.figures(found, VDD)
    assert figures["pi_irregular_cycles"] == 3
    assert figures["pi_sn_period_min_ps"] < 0.6 * CYCLE * 1e12
    assert not review.judge_r4(figures)[0]


def test_run_cut_short_fails():
    with pytest.raises(ClockError):
        pi_sweep.figures(waves(*edge_times(83.3e-12, stop=STOP / 2), stop=STOP / 2), VDD)


def test_missing_odd_clock_fails():
    found = waves(*edge_times(83.3e-12))
    found["v(sn)"] = np.zeros_like(found["time"])
    with pytest.raises(ClockError):
        pi_sweep.figures(found, VDD)


# ------------------------------------------------------------------------------
# Short plan
# ------------------------------------------------------------------------------
SHORT = pi_sweep.short_plan()
SHORT_FALLS = pi_sweep.timing(SHORT)[1]
SHORT_STOP = pi_sweep.stop_time(SHORT_FALLS)

# steps that change a quadrant or a coarse bit of the netlist's fold
SITE_PAIRS = {(7, 8), (15, 16), (23, 24), (31, 32), (39, 40), (47, 48), (55, 56), (63, 64),
              (71, 72), (79, 80), (87, 88), (95, 96), (103, 104), (111, 112), (119, 120), (127, 0)}


def steps_of(words):
    return [(before, after) for (before, _), (after, _) in zip(words, words[1:])]


def test_fold_is_the_netlists_xor_with_bit_5():
    for code in range(128):
        bits = [((code >> i) & 1) ^ ((code >> 5) & 1) for i in range(5)]
        assert pi_sweep.fold(code) == sum(bit << i for i, bit in enumerate(bits))
    assert [pi_sweep.fold(code) for code in (31, 32, 95, 96)] == [31] * 4
    assert [pi_sweep.fold(code) for code in (63, 64, 127, 0)] == [0] * 4


def test_sites_are_the_quadrant_boundaries_and_coarse_carries():
    assert {((site - 1) % 128, site) for site in pi_sweep.SITES} == SITE_PAIRS
    carries = {(a, b) for a, b in SITE_PAIRS if pi_sweep.coarse(a) != pi_sweep.coarse(b)}
    assert len(carries) == 12
    assert all(pi_sweep.quadrant(a) == pi_sweep.quadrant(b) for a, b in carries)


def test_short_plan_crosses_every_site_both_ways_in_single_steps():
    steps = steps_of(SHORT)
    for low, high in SITE_PAIRS:
        assert steps.count((low, high)) == 1
        assert steps.count((high, low)) == 1


def test_short_plan_holds_the_recorded_ss_failure():
    k = steps_of(SHORT).index((8, 7)) + 1
    assert k not in pi_sweep.jump_words(SHORT)


def test_jumps_pass_only_sites_already_crossed_both_ways():
    steps = steps_of(SHORT)
    jumps = pi_sweep.jump_words(SHORT)
    assert len(jumps) == 15
    for k in jumps:
        before, after = steps[k - 1]
        move = (after - before) % 128
        assert move == 8
        passed = {((before + i - 1) % 128, (before + i) % 128) for i in range(1, move + 1)} & SITE_PAIRS
        assert len(passed) == 1
        low, high = passed.pop()
        assert (low, high) in steps[:k - 1] and (high, low) in steps[:k - 1]


def test_short_crossings_take_every_boundary_offset():
    jumps = set(pi_sweep.jump_words(SHORT))
    offsets = [offset for k, (_, offset) in enumerate(SHORT) if k >= pi_sweep.SETTLE_WORDS and k not in jumps]
    assert len(offsets) == 32
    assert set(offsets) == set(pi_sweep.BOUNDARY_OFFSETS)
    assert offsets[:10] == list(pi_sweep.BOUNDARY_OFFSETS) + [pi_sweep.BOUNDARY_OFFSETS[0]]


def test_short_plan_keeps_the_word_clock_and_launch():
    rises, falls, launches = pi_sweep.timing(SHORT)
    assert len(SHORT) == 49
    assert np.allclose(falls - rises, bench.WORD / 2)
    assert np.allclose(launches - rises, 40e-12)
    assert np.all(np.abs(np.diff(rises) - bench.WORD) <= CYCLE + 1e-15)
    assert np.all(rises[1:] - falls[:-1] >= 3 * CYCLE)


def short_waves(spacing=74.65e-12, even_shift=None):
    even, odd = edge_times(spacing, SHORT_STOP, SHORT)
    if even_shift is not None:
        even = even_shift(even)
    return waves(even, odd, SHORT_STOP)


def clocks_of(found):
    edges = [pi_sweep.clocks.rising_edges(found["time"], found[f"v({name})"], VDD / 2) for name in ("sp", "sn")]
    return [e[e > SHORT_FALLS[0]] for e in edges]


def test_short_figures_leave_the_jumps_out():
    figures = pi_sweep.figures(short_waves(), VDD, SHORT)
    for clock_name in ("pi", "pi_sn"):
        assert figures[f"{clock_name}_period_min_ps"] == pytest.approx((CYCLE - STEP) * 1e12, abs=0.02)
        assert figures[f"{clock_name}_period_max_ps"] == pytest.approx((CYCLE + STEP) * 1e12, abs=0.02)
    assert figures["pi_spacing_min_ps"] == pytest.approx(74.65 - STEP * 1e12, abs=0.02)
    assert figures["pi_spacing_max_ps"] == pytest.approx(74.65 + STEP * 1e12, abs=0.02)
    assert figures["pi_irregular_cycles"] == 0
    assert figures["pi_jump_words"] == 15
    assert figures["pi_words"] == 49


def test_without_the_jump_mask_the_jumps_would_show():
    found = short_waves()
    periods = np.diff(clocks_of(found)[0])
    assert periods.max() == pytest.approx((CYCLE + 8 * STEP), abs=0.02e-12)


def test_short_period_on_the_8_to_7_carry_fails():
    # the recorded ss failure: one sp period of 163.41 ps just after 8 to 7
    k = steps_of(SHORT).index((8, 7)) + 1

    def early(even):
        inside = np.flatnonzero((even >= SHORT_FALLS[k]) & (even < SHORT_FALLS[k + 1]))
        periods = even[inside] - even[inside - 1]
        first = inside[np.argmin(periods)]
        shifted = even.copy()
        shifted[first] = even[first - 1] + 163.41e-12
        return shifted

    figures = pi_sweep.figures(short_waves(83.3e-12, early), VDD, SHORT)
    assert figures["pi_period_min_ps"] == pytest.approx(163.41, abs=0.02)
    assert figures["pi_irregular_cycles"] == 0
    assert not review.judge_r4(figures)[0]


def test_a_lost_edge_in_a_jump_word_still_fails():
    k = pi_sweep.jump_words(SHORT)[3]

    def lose(even):
        inside = np.flatnonzero((even >= SHORT_FALLS[k]) & (even < SHORT_FALLS[k + 1]))
        return np.delete(even, inside[3])

    figures = pi_sweep.figures(short_waves(83.3e-12, lose), VDD, SHORT)
    assert figures["pi_irregular_cycles"] == 2
    assert not review.judge_r4(figures)[0]


def test_short_run_cut_short_fails():
    stop = SHORT_STOP - bench.WORD
    even, odd = edge_times(83.3e-12, stop, SHORT)
    with pytest.raises(ClockError):
        pi_sweep.figures(waves(even, odd, stop), VDD, SHORT)


# ------------------------------------------------------------------------------
# R4 judgement
# ------------------------------------------------------------------------------
GOOD = {"pi_period_min_ps": 164.3, "pi_period_max_ps": 168.6, "pi_sn_period_min_ps": 164.6,
        "pi_sn_period_max_ps": 168.4, "pi_spacing_min_ps": 82.9, "pi_spacing_max_ps": 84.7,
        "pi_irregular_cycles": 0, "pi_words": len(WORDS)}


def test_r4_passes_inside_every_limit():
    assert review.judge_r4(GOOD)[0]


@pytest.mark.parametrize("key, value", [
    ("pi_spacing_min_ps", 80.7), ("pi_spacing_max_ps", 85.9),
    ("pi_period_min_ps", 164.0), ("pi_period_max_ps", 169.4),
    ("pi_sn_period_min_ps", 164.0), ("pi_sn_period_max_ps", 169.4),
    ("pi_irregular_cycles", 1),
])
def test_r4_fails_on_any_figure_outside(key, value):
    assert not review.judge_r4(dict(GOOD, **{key: value}))[0]


def test_r4_without_a_figure_cannot_be_judged():
    for key in ("pi_spacing_max_ps", "pi_irregular_cycles"):
        figures = dict(GOOD)
        del figures[key]
        with pytest.raises(review.ReviewError):
            review.judge_r4(figures)


# ------------------------------------------------------------------------------
# Parts run side by side
# ------------------------------------------------------------------------------
def test_parts_run_every_step_once_from_the_same_held_code():
    pieces = pi_sweep.parts(WORDS)
    assert len(pieces) == pi_sweep.PARTS
    body = [w for piece in pieces for w in piece[pi_sweep.SETTLE_WORDS:]]
    assert body == WORDS[pi_sweep.SETTLE_WORDS:]
    for before, piece in zip(pieces, pieces[1:]):
        settle = piece[:pi_sweep.SETTLE_WORDS]
        assert settle == [(before[-1][0], 0.0)] * pi_sweep.SETTLE_WORDS


def test_parts_take_the_worst_of_each_figure_in_either_order():
    low = {"pi_period_min_ps": 164.2, "pi_period_max_ps": 167.0, "pi_irregular_cycles": 1, "pi_words": 10}
    high = {"pi_period_min_ps": 165.0, "pi_period_max_ps": 168.5, "pi_irregular_cycles": 0, "pi_words": 12}
    for found in ([low, high], [high, low]):
        out = pi_sweep.combined(found)
        assert out["pi_period_min_ps"] == 164.2
        assert out["pi_period_max_ps"] == 168.5
        assert out["pi_irregular_cycles"] == 1
        assert out["pi_words"] == 22


def test_no_part_cannot_be_judged():
    with pytest.raises(pi_sweep.clocks.ClockError):
        pi_sweep.combined([])


# ------------------------------------------------------------------------------
# Deck and step ladder
# ------------------------------------------------------------------------------
def test_deck_keeps_exactly_the_vectors_it_writes():
    text = pi_sweep.deck("tt", cells="", words=WORDS[:4])
    saved = re.search(r"^\.save\s+(.+)$", text, re.M).group(1).split()
    written = re.search(r"^write pi_sweep\.raw\s+(.+)$", text, re.M).group(1).split()
    assert saved == written
    assert {"v(sp)", "v(sn)", "v(ci)"} <= set(saved)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_deck_carries_the_lane_clock_pins_of_its_corner(corner):
    text = pi_sweep.deck(corner, cells="", words=WORDS[:4])
    slicers, clkd, clkdb = pi_sweep.PIN_LOADS[corner]
    for name, node, value in (("csp", "sp", slicers), ("csn", "sn", slicers),
                              ("cdp", "dp", clkd), ("cdn", "dn", clkdb)):
        line = re.search(rf"^{name}\s+{node}\s+0\s+(\S+)$", text, re.M)
        assert float(line.group(1)) == pytest.approx(value, rel=1e-3)


def test_deck_puts_wire_on_every_net_between_blocks():
    text = pi_sweep.deck("ss", cells="", words=WORDS[:4])
    for node in ("ld", "pi_p", "pi_n", "sp", "sn", "dp", "dn"):
        assert len(re.findall(rf"^c\w+\s+{node}\s+0\s+\{{cwire\*cscale\}}$", text, re.M)) == 1


def test_deck_carries_the_step_asked_for():
    for step in (2.0e-12, 1.75e-12):
        text = pi_sweep.deck("tt", cells="", words=WORDS[:4], max_step=step)
        tran = re.search(r"^\.tran\s+(\S+)\s+(\S+)$", text, re.M)
        assert float(tran.group(1)) == pytest.approx(step, rel=1e-6)


class FakeSpice:
    """ngspice stand-in that stops on 'timestep too small' above a step."""

    def __init__(self, finest, message="doAnalyses: TRAN:  Timestep too small; initial timepoint"):
        self.finest = finest
        self.message = message
        self.steps = []

    def run(self, deck, folder, name):
        step = float(re.search(r"^\.tran\s+(\S+)", deck, re.M).group(1))
        self.steps.append(step)
        Path(folder).mkdir(parents=True, exist_ok=True)
        log = Path(folder) / f"{name}.log"
        if step > self.finest * 1.001:
            log.write_text(self.message + "\n")
            raise pi_sweep.spice.SpiceError(f"{log}: ngspice exited with 1")
        log.write_text("Total analysis time (seconds) = 1\n")
        return {}


@pytest.fixture
def fake(monkeypatch):
    def make(finest, **kwargs):
        stand_in = FakeSpice(finest, **kwargs)
        monkeypatch.setattr(pi_sweep.spice, "run", stand_in.run)
        monkeypatch.setattr(pi_sweep.spice, "read_raw", lambda path: {"time": np.zeros(2)})
        return stand_in
    return make


def test_a_part_that_stops_is_run_again_at_the_next_step(fake, tmp_path):
    stand_in = fake(1.75e-12)
    _, step = pi_sweep.run("tt", tmp_path, WORDS[:4])
    assert step == 1.75e-12
    assert stand_in.steps == pytest.approx([2.0e-12, 1.75e-12])
    assert (tmp_path / "pi_sweep_2.00ps.log").exists()


def test_a_part_that_runs_keeps_the_first_step(fake, tmp_path):
    stand_in = fake(2.0e-12)
    assert pi_sweep.run("tt", tmp_path, WORDS[:4])[1] == 2.0e-12
    assert stand_in.steps == pytest.approx([2.0e-12])


def test_a_stop_at_the_last_step_fails(fake, tmp_path):
    fake(1.0e-12)
    with pytest.raises(pi_sweep.spice.SpiceError):
        pi_sweep.run("tt", tmp_path, WORDS[:4])


def test_any_other_failure_is_not_retried(fake, tmp_path):
    stand_in = fake(1.0e-12, message="Error: unknown subckt: phase_interp")
    with pytest.raises(pi_sweep.spice.SpiceError):
        pi_sweep.run("tt", tmp_path, WORDS[:4])
    assert len(stand_in.steps) == 1
