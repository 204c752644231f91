# ==============================================================================
# test_offset.py -- known answers for the slicer offset bench
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset as of  # noqa: E402
from offset import OffsetError  # noqa: E402
from rajolo import ngshared, spice  # noqa: E402

HEADER = """* corner tt
.include /models/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rscale=1.0
.param vt_sigma=0.01
"""


# ------------------------------------------------------------------------------
# Corner parameters and mismatch draws
# ------------------------------------------------------------------------------
def test_header_param_reads_one_value():
    assert of.header_param(HEADER, "rscale") == 1.0
    assert of.vt_sigma(HEADER) == 0.01


def test_header_param_fails_when_missing_repeated_or_garbled():
    with pytest.raises(OffsetError):
        of.header_param(HEADER, "cscale")
    with pytest.raises(OffsetError):
        of.header_param(HEADER + ".param rscale=1.1\n", "rscale")
    with pytest.raises(OffsetError):
        of.vt_sigma(HEADER.replace("vt_sigma=0.01", "vt_sigma=abc"))
    with pytest.raises(OffsetError):
        of.vt_sigma(HEADER.replace("vt_sigma=0.01", "vt_sigma=10"))


def test_draws_give_each_pair_the_stated_sigma():
    d = of.draws(0.01, 4000, seed=3)
    assert d.shape == (4000, of.DEVICES)
    assert np.array_equal(d, of.draws(0.01, 4000, seed=3))
    pairs = (d[:, 0::2] - d[:, 1::2]).ravel()
    assert abs(np.std(pairs) / 0.01 - 1) < 0.02
    assert abs(np.std(d) / (0.01 / math.sqrt(2)) - 1) < 0.02
    assert not np.array_equal(d[0], d[1])


def test_draws_keep_the_earlier_devices_and_append_the_ctle_tails():
    present = sum(len(pins) for _, pins in of.PAIRS)
    before = np.random.default_rng(of.SEED).normal(0.0, 0.01 / math.sqrt(2), size=(of.CHAINS, present))
    d = of.draws(0.01, of.CHAINS)
    assert np.array_equal(d[:, :present], before)
    assert d.shape == (of.CHAINS, present + 4)
    assert np.array_equal(of.draws(0.01, 3), d[:3])
    assert not np.array_equal(d[:, present:], before[:, :4])
    with pytest.raises(OffsetError):
        of.draws(0.01, 0)


def test_device_params_name_every_pair_in_order():
    row = np.arange(of.DEVICES) * 1e-4
    params = of.device_params(row)
    present = sum(len(pins) for _, pins in of.PAIRS)
    assert params["c1"] == ("dvt_inp=0.000000e+00 dvt_inn=1.000000e-04 "
                            f"dvt_tailp={present * 1e-4:.6e} dvt_tailn={(present + 1) * 1e-4:.6e}")
    assert params["c2"].split()[2:] == [f"dvt_tailp={(present + 2) * 1e-4:.6e}",
                                        f"dvt_tailn={(present + 3) * 1e-4:.6e}"]
    assert params["s0"].split()[0] == "dvt_mp=4.000000e-04"
    assert params["x1"].split()[-1] == f"dvt_auxn={(present - 1) * 1e-4:.6e}"
    with pytest.raises(OffsetError):
        of.device_params(row[:-1])
    bad = row.copy()
    bad[3] = np.nan
    with pytest.raises(OffsetError):
        of.device_params(bad)


def test_mismatch_check_holds_the_draws_to_the_subcircuits():
    cells = spice.cells_text(of.CELLS)
    of.check_mismatch(cells)
    assert of.subcircuit_params(cells, "ctle_stage") == ["dvt_inn", "dvt_inp", "dvt_tailn", "dvt_tailp"]
    with pytest.raises(OffsetError):
        of.check_mismatch(cells.replace("dvt_tailn=0", "dvt_tailn=0 dvt_extra=0", 1))
    with pytest.raises(OffsetError):
        of.check_mismatch(cells.replace(" dvt_tailp=0 dvt_tailn=0", "", 1))
    with pytest.raises(OffsetError):
        of.check_mismatch(cells.replace(".subckt dfe_summer", ".subckt other_summer", 1))


# ------------------------------------------------------------------------------
# Trim network
# ------------------------------------------------------------------------------
SMALL = """.subckt strongarm inp inn clk trim0 vdd vss
Ra   lad  trim0 {800k*rscale}
Rb   lad  vdd   {800k*rscale}
Rc   vzero vss  {1.9meg*rscale}
Rd   vzero vdd  {100k*rscale}
.ends
"""


def test_spice_number_reads_suffixes_and_fails_on_text():
    assert of.spice_number("800k") == 8e5
    assert of.spice_number("1.9meg") == pytest.approx(1.9e6)
    assert of.spice_number("150f") == pytest.approx(150e-15)
    with pytest.raises(OffsetError):
        of.spice_number("k800")


def test_ladder_network_scales_every_resistor():
    network = of.ladder_network(SMALL, 1.15)
    assert network[0] == ("ra", "lad", "trim0", pytest.approx(920e3))
    assert network[2][3] == pytest.approx(1.9e6 * 1.15)
    assert of.ladder_nodes(network) == ["lad", "vzero"]


def test_ladder_network_fails_without_subcircuit_or_value():
    with pytest.raises(OffsetError):
        of.ladder_network(SMALL.replace("strongarm", "other"), 1.0)
    with pytest.raises(OffsetError):
        of.ladder_network(SMALL.replace("{800k*rscale}", "800k", 1), 1.0)


def test_ladder_dc_solves_a_divider_and_fails_on_a_missing_port():
    network = of.ladder_network(SMALL, 1.0)
    fixed = {"trim0": 0.7, "vdd": 0.7, "vss": 0.0}
    dc = of.ladder_dc(network, fixed)
    assert dc["lad"] == pytest.approx(0.7)
    assert dc["vzero"] == pytest.approx(0.7 * 1.9e6 / 2.0e6)
    with pytest.raises(OffsetError):
        of.ladder_dc(network, {"vdd": 0.7, "vss": 0.0})


def test_forced_levels_follow_the_code_and_its_sign():
    network = of.ladder_network(spice.cells_text(["strongarm"]), 1.0)
    zero = of.forced_levels(network, 0, 0.7, 0.53, 0.53)
    assert zero["lad"] == pytest.approx(zero["vzero"])
    assert zero["ap"] == pytest.approx(zero["an"])
    # lad carries 0.2 of the R-2R output, which is code/128 of vdd
    up = of.forced_levels(network, 64, 0.7, 0.53, 0.53)
    assert up["an"] - up["ap"] == pytest.approx(0.2 * 64 / 128 * 0.7, rel=0.01)
    down = of.forced_levels(network, -64, 0.7, 0.53, 0.53)
    assert down["ap"] - down["an"] == pytest.approx(up["an"] - up["ap"])
    shifted = of.forced_levels(network, 64, 0.7, 0.63, 0.63)
    assert shifted["vzero"] - up["vzero"] == pytest.approx(0.7 * 0.1, rel=0.01)


def test_trim_levels_are_sign_magnitude():
    assert of.trim_levels(5, 0.7) == [0.7, 0, 0.7, 0, 0, 0, 0, 0]
    assert of.trim_levels(-3, 0.7) == [0.7, 0.7, 0, 0, 0, 0, 0, 0.7]
    with pytest.raises(ValueError):
        of.trim_levels(128, 0.7)


PINS = {"c_clkd": 1e-15, "c_clkdb": 1e-15, "c_clkx": 1e-15, "c_clkxb": 1e-15}


def test_chain_carries_the_lane_wires_doubled_on_summer_outputs_and_tap_lines():
    text = of.chain_text(3, np.zeros(of.DEVICES), (0, 5), PINS, 0.7, ["lad"])
    wires = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("cw")}
    assert len(wires) == 47
    doubled = sorted(net for net, value in wires.items() if "wscale_dfe" in value)
    assert doubled == sorted(f"{n}_3" for n in ("s0p", "s0n", "s1p", "s1n", "fd0p", "fd0n", "fd1p", "fd1n"))
    assert "c2p_3" in wires and "qx1b_3" in wires and "ckdn_3" in wires and "fd0p_3" in wires
    assert "fe1n_3" in wires and wires["fe1n_3"] == "{cwire*cscale}"
    assert "fd0p_3" in text.split("xs1_3")[1].splitlines()[0]


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
def bisect(cut, threshold):
    while not cut.done():
        level = cut.probe()
        cut.take(level, level > threshold)
    return cut


@pytest.mark.parametrize("threshold", [-0.2, -0.0371, 0.0, 0.0046, 0.19])
def test_bisection_finds_a_known_threshold(threshold):
    for cut in (of.Bisection(-0.256, 0.256, 1e-3), of.Bisection(-0.256, 0.256, 1e-3, 0.0, 0.04)):
        bisect(cut, threshold)
        assert abs(cut.value() - threshold) <= 0.5e-3 + 1e-12
        assert cut.width() <= 1e-3 + 1e-12


def test_bisection_with_swapped_decisions_misses():
    cut = of.Bisection(-0.1, 0.1, 1e-3, growths=0)
    with pytest.raises(OffsetError):
        while not cut.done():
            level = cut.probe()
            cut.take(level, level < 0.03)


def test_bisection_widens_to_a_threshold_outside():
    cut = bisect(of.Bisection(-0.01, 0.01, 0.5e-3), 0.027)
    assert abs(cut.value() - 0.027) <= 0.25e-3 + 1e-12
    cut = bisect(of.Bisection(-0.01, 0.01, 0.5e-3), -0.021)
    assert abs(cut.value() + 0.021) <= 0.25e-3 + 1e-12


def test_bisection_fails_past_its_widenings_and_before_it_is_done():
    with pytest.raises(OffsetError):
        bisect(of.Bisection(-0.01, 0.01, 0.5e-3, growths=1), 0.5)
    cut = of.Bisection(-0.01, 0.01, 0.5e-3)
    with pytest.raises(OffsetError):
        cut.value()
    with pytest.raises(OffsetError):
        cut.take(0.02, True)
    with pytest.raises(OffsetError):
        of.Bisection(0.01, -0.01, 0.5e-3)


def test_bisection_bound_narrows_inside_only():
    cut = of.Bisection(-0.1, 0.1, 1e-3)
    cut.bound(low=-0.05, high=0.2)
    assert (cut.low, cut.high) == (-0.05, 0.1)
    assert cut.confirmed == [True, False]


def test_bisection_tests_an_open_bound_and_gallops_past_it():
    cut = of.Bisection(-0.005, 0.005, 0.5e-3, 0.0, 1.2e-3)
    levels = []
    while not cut.done():
        levels.append(cut.probe())
        cut.take(levels[-1], levels[-1] > 0.048)
    assert abs(cut.value() - 0.048) <= 0.25e-3 + 1e-12
    assert 0.005 in levels and 0.015 in levels
    assert len(levels) <= 14
    slow = of.Bisection(-0.005, 0.005, 0.5e-3, 0.0, 1.2e-3, pushes=None)
    assert bisect(slow, 0.048).steps > len(levels)


def test_bisection_drops_a_prior_that_the_decisions_contradict():
    cut = of.Bisection(-0.02, 0.02, 0.5e-3, 0.0, 5e-3)
    for _ in range(of.PUSHES):
        cut.take(cut.probe(), False)
    assert cut.sigma is None and cut.confirmed == [True, False]
    assert cut.probe() == 0.02
    kept = of.Bisection(-0.02, 0.02, 0.5e-3, 0.0, 5e-3, pushes=None)
    for _ in range(of.PUSHES):
        kept.take(kept.probe(), False)
    assert kept.sigma == 5e-3 and kept.probe() < 0.02


# ------------------------------------------------------------------------------
# Chain plan on a made-up chain
# ------------------------------------------------------------------------------
def run_plan(plan, thresholds, limit=200):
    """Decisions of a made-up chain: a data or error slicer's threshold
    follows the opposite data slicer's last decision."""
    plan.last = {"d0": 0, "d1": 0}
    plan.pending.clear()
    plan.levels = {name: 0.0 for name in of.SLICERS}
    plan.enabled = True
    events = 0
    while not plan.done():
        phase = of.Stream.PHASES[events % 4]
        decisions = {}
        for name in of.SLICERS:
            if of.PHASE[name] != phase:
                continue
            state = None if name.startswith("x") else plan.last[of.OPPOSITE[name]]
            decisions[name] = int(plan.levels[name] > thresholds[(name, state)])
        plan.observe(decisions)
        plan.levels.update(plan.assign(phase))
        events += 1
        assert events < 4 * limit
    return events / 4


THRESHOLDS = {("d0", 0): 0.0216, ("d0", 1): 0.0079, ("d1", 0): 0.0254, ("d1", 1): 0.0126,
              ("e0", 0): -0.0043, ("e0", 1): -0.0174, ("e1", 0): 0.0219, ("e1", 1): 0.0093,
              ("x0", None): -0.0056, ("x1", None): -0.1363}


def test_chain_plan_finds_each_condition():
    plan = of.ChainPlan(of.raw_brackets(), coupled=True)
    cycles = run_plan(plan, THRESHOLDS)
    got = plan.results()
    for (name, state), value in THRESHOLDS.items():
        key = f"{name}|{'' if state is None else state}"
        assert abs(got[key][0] - value) <= got[key][1] / 2 + 1e-12
    assert cycles < 40


def test_chain_plan_with_near_brackets_and_a_missing_one():
    brackets = {key: (v - 0.004, v + 0.006, 0.5e-3, v + 0.001, 0.002) for key, v in THRESHOLDS.items()}
    plan = of.ChainPlan(brackets)
    run_plan(plan, THRESHOLDS)
    got = plan.results()
    assert abs(got["d0|0"][0] - 0.0216) <= 0.25e-3 + 1e-12
    assert abs(got["d0|1"][0] - 0.0079) <= 0.25e-3 + 1e-12
    del brackets[("e1", 0)]
    with pytest.raises(OffsetError):
        of.ChainPlan(brackets)


def test_chain_plan_parks_finished_conditions_clear_of_their_thresholds():
    plan = of.ChainPlan(of.raw_brackets(), coupled=True)
    run_plan(plan, THRESHOLDS)
    widths = {key: cut.width() for key, cut in plan.cuts.items()}
    levels = {}
    for phase in of.Stream.PHASES * 3:
        levels.update(plan.assign(phase))
        assert not plan.pending
    assert {key: cut.width() for key, cut in plan.cuts.items()} == widths
    for (name, state), value in THRESHOLDS.items():
        assert levels[name] == 0.0 or abs(levels[name] - value) >= of.FORCE_MARGIN - 1e-12
    assert levels["x1"] == 0.0
    assert levels["x0"] == pytest.approx(plan.cuts[("x0", None)].value() + of.FORCE_MARGIN)


def test_chain_plan_fails_when_a_set_decision_comes_out_the_other_way():
    plan = of.ChainPlan({key: of.Bisection.known(v, 0.5e-3) if key[0] == "d0" else
                         (v - 0.004, v + 0.006, 0.5e-3, v + 0.001, 0.002) for key, v in THRESHOLDS.items()})
    plan.last = {"d0": 0, "d1": 0}
    plan.enabled = True
    levels = plan.assign(0.5)
    target = plan.targets["d0"]
    assert list(plan.targets) == ["d0"]
    assert (levels["d0"] > THRESHOLDS[("d0", 0)]) == bool(target)
    with pytest.raises(OffsetError):
        plan.observe({"d0": 1 - target, "e0": 1})


def test_chain_plan_drops_steps_beside_and_after_a_late_latch():
    plan = of.ChainPlan(of.raw_brackets(), coupled=True)
    plan.last = {"d0": 0, "d1": 1}
    plan.enabled = True
    plan.assign(0.5)
    assert set(plan.pending) == {"d0", "e0"}
    plan.void_beside(["d0"])
    assert set(plan.pending) == {"d0"}
    plan.observe({"d0": 1, "e0": 0})
    assert plan.cuts[("e0", 1)].steps == 0 and plan.cuts[("d0", 1)].steps == 1
    plan.assign(0.0)
    assert {"d1", "e1"} <= set(plan.pending)
    plan.void_after(["d0"])
    assert not {"d1", "e1"} & set(plan.pending)
    plan.void_after(["e0", "x0"])


def test_chain_plan_fails_when_conditions_lie_past_the_shared_bound():
    wide = dict(THRESHOLDS)
    wide[("d0", 0)] = wide[("d0", 1)] + 2 * of.COUPLING_BOUND
    plan = of.ChainPlan(of.raw_brackets(), coupled=True)
    with pytest.raises(OffsetError):
        run_plan(plan, wide)
        plan.results()


# ------------------------------------------------------------------------------
# Threshold against code
# ------------------------------------------------------------------------------
TABLE = np.linspace(-0.3, 0.3, 255) + 0.1 * np.linspace(-1, 1, 255) ** 3
TABLE = TABLE - TABLE[127]


def test_threshold_curve_follows_the_table_from_one_anchor():
    curve = of.threshold_curve([(0, -0.05)], TABLE)
    assert curve[127] == pytest.approx(-0.05)
    assert curve[127 + 40] - curve[127] == pytest.approx(TABLE[167] - TABLE[127])


def test_threshold_curve_takes_a_first_gain_until_two_anchors_fix_one():
    curve = of.threshold_curve([(0, -0.05)], TABLE, 0.8)
    assert curve[127 + 40] == pytest.approx(-0.05 + 0.8 * TABLE[127 + 40])
    assert curve[127 - 40] == pytest.approx(-0.05 + 0.8 * TABLE[127 - 40])
    near = of.threshold_curve([(0, -0.05), (2, -0.045)], TABLE, 0.8)
    assert near[127 + 40] == pytest.approx(-0.045 + 0.8 * (TABLE[127 + 40] - TABLE[127 + 2]))
    curves = of.chain_curves({("d0", 0): [(0, 0.01)], ("x0", None): [(0, 0.01)]},
                             {"data": TABLE, "edge": 2 * TABLE})
    assert curves[("d0", 0)][127 + 30] == pytest.approx(0.01 + of.FIRST_GAIN["data"] * TABLE[127 + 30])
    assert curves[("x0", None)][127 + 30] == pytest.approx(0.01 + of.FIRST_GAIN["edge"] * 2 * TABLE[127 + 30])


def test_threshold_curve_is_exact_at_two_anchors_and_keeps_their_gain():
    gain = 1.1
    upper = -0.05 + gain * (TABLE[157] - TABLE[127])
    curve = of.threshold_curve([(0, -0.05), (30, upper)], TABLE)
    assert curve[127] == pytest.approx(-0.05)
    assert curve[157] == pytest.approx(upper)
    assert curve[140] - curve[127] == pytest.approx(gain * (TABLE[140] - TABLE[127]))
    assert curve[160] - curve[157] == pytest.approx(gain * (TABLE[160] - TABLE[157]))
    assert curve[117] - curve[127] == pytest.approx(gain * (TABLE[117] - TABLE[127]))


def test_threshold_curve_keeps_the_table_gain_between_close_anchors_and_clips_a_wild_one():
    close = -0.05 + 1.5 * (TABLE[129] - TABLE[127])
    curve = of.threshold_curve([(0, -0.05), (2, close)], TABLE)
    assert curve[160] - curve[129] == pytest.approx(TABLE[160] - TABLE[129])
    wild = -0.05 + 3.0 * (TABLE[167] - TABLE[127])
    curve = of.threshold_curve([(0, -0.05), (40, wild)], TABLE)
    assert curve[180] - curve[167] == pytest.approx(of.GAIN_LIMITS[1] * (TABLE[180] - TABLE[167]))


def test_threshold_curve_fails_on_a_bad_table_or_anchor():
    with pytest.raises(OffsetError):
        of.threshold_curve([(0, 0.0)], TABLE[::-1])
    with pytest.raises(OffsetError):
        of.threshold_curve([(0, 0.0)], TABLE[:-1])
    with pytest.raises(OffsetError):
        of.threshold_curve([(130, 0.0)], TABLE)
    with pytest.raises(OffsetError):
        of.threshold_curve([], TABLE)


def test_decision_tables_read_one_below_the_threshold():
    curves = {key: of.threshold_curve([(0, v)], TABLE) for key, v in THRESHOLDS.items()}
    tables = of.decision_tables(curves)
    assert tables[("x1", 0)][127] == 1
    assert tables[("x0", 1)][127] == 1
    assert tables[("d0", 0)][127] == 0
    assert np.array_equal(tables[("x1", 0)], tables[("x1", 1)])
    assert tables[("d0", 0)][0] == 1 and tables[("d0", 0)][254] == 0


def test_near_sigma_grows_with_the_curve_move_far_from_a_measured_code():
    curve = np.arange(-127, 128) * 2e-3
    assert of.near_sigma(40, [0], curve) == pytest.approx(of.FAR_SIGMA * 0.08)
    assert of.near_sigma(-40, [5, 60], curve) == pytest.approx(of.FAR_SIGMA * 0.09)
    assert of.near_sigma(10, [0], curve) == of.SIGMAS[-1][1]
    assert of.near_sigma(2, [0], curve) == of.SIGMAS[1][1]
    assert of.near_sigma(40, [0]) == of.SIGMAS[-1][1]


def test_near_plan_narrows_with_the_distance_to_a_measured_code():
    curves = {("x0", None): of.threshold_curve([(0, 0.01)], TABLE)}
    for codes, anchors, sigma in (({"x0": 12}, [(0, 0.01)], of.SIGMAS[-1][1]),
                                  ({"x0": 12}, [(0, 0.01), (10, 0.0)], of.SIGMAS[1][1]),
                                  ({"x0": 10}, [(0, 0.01), (10, 0.0)], of.SIGMAS[0][1])):
        low, high, resolution, centre, got = of.near_plan(curves, codes, {("x0", None): anchors})[("x0", None)]
        assert got == sigma
        assert centre == pytest.approx(curves[("x0", None)][codes["x0"] + 127])
        assert high - centre == pytest.approx(max(of.SPAN_SIGMAS * sigma, 2 * of.RESOLUTION))


# ------------------------------------------------------------------------------
# Search on rtl/offset_cal.sv
# ------------------------------------------------------------------------------
def linear(offsets, step=0.002):
    """Thresholds rising 2 mV a code: offset + 2 mV * code, per condition."""
    codes = np.arange(-127, 128)
    return {key: v + step * codes for key, v in offsets.items()}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return of.compile_search(tmp_path_factory.mktemp("search"))


def test_search_stops_where_offset_cal_would(image, tmp_path):
    # d0 follows d1: 9 mV after a zero, -3 mV after a one. d1 stays at zero
    # down to code -20, so d0 crosses at -5 on its zero condition (the mean
    # of its conditions would cross at -2). The others cross on the first
    # code past zero, and x1 runs to the end of its range.
    curves = linear({("d0", 0): 0.009, ("d0", 1): -0.003, ("d1", 0): 0.041, ("d1", 1): 0.041,
                     ("e0", 0): -0.001, ("e0", 1): -0.001, ("e1", 0): 0.001, ("e1", 1): 0.001,
                     ("x0", None): -0.005, ("x1", None): 0.300})
    found = of.run_search(image, tmp_path, [of.decision_tables(curves)], [0])
    assert found[0]["codes"] == [-5, -21, 1, -1, 3, -127]
    assert found[0]["range_end"] == [0, 0, 0, 0, 0, 1]
    assert found[0]["end_odd"] == 1


def test_search_fails_on_a_garbled_or_missing_row():
    good = "registers 32 64\nsearch 0 96 1 0 0 0 0 0 0 000000 0 0\n"
    assert of.parse_search(good, 1)[0]["codes"] == [0] * 6
    with pytest.raises(OffsetError):
        of.parse_search(good, 2)
    with pytest.raises(OffsetError):
        of.parse_search(good.replace(" 1 0 0", " 0 0 0", 1), 1)
    with pytest.raises(OffsetError):
        of.parse_search(good.replace("000000", "00x000"), 1)
    with pytest.raises(OffsetError):
        of.parse_search(good + good.splitlines()[1] + "\n", 1)
    with pytest.raises(OffsetError):
        of.parse_search(good.replace("32 64", "1 64"), 1)
    with pytest.raises(OffsetError):
        of.parse_search("ERROR: assertion failed\n" + good, 1)


def test_register_resets_read_from_the_package(tmp_path):
    assert of.register_resets() == (32, 64)
    package = tmp_path / "rx_pkg.sv"
    package.write_text("localparam logic [15:0] DWELL_RESET = 16'd8;\n")
    with pytest.raises(OffsetError):
        of.register_resets(package)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_worst_takes_the_largest_magnitude_in_either_order():
    assert of.worst([0.003, -0.009, 0.004]) == (0.009, 1)
    assert of.worst([0.004, -0.009, 0.003][::-1]) == (0.009, 1)
    assert of.worst([-0.002, 0.007]) == (0.007, 1)
    assert of.worst([0.007, -0.002]) == (0.007, 0)
    with pytest.raises(OffsetError):
        of.worst([])
    with pytest.raises(OffsetError):
        of.worst([0.001, float("nan")])


def test_slicer_offsets_take_the_mean_and_the_shift():
    assert of.slicer_offsets({"0": 0.021, "1": 0.008}) == (pytest.approx(0.0145), pytest.approx(0.013))
    assert of.slicer_offsets({"": -0.004}) == (-0.004, 0.0)
    with pytest.raises(OffsetError):
        of.slicer_offsets({"0": 0.021})


def test_trim_figures_and_error_margin_known_answer():
    got = of.trim_figures(TABLE)
    assert got["range_pos_mv"] == pytest.approx(400.0)
    assert got["range_neg_mv"] == pytest.approx(-400.0)
    assert got["lsb_mv"] == pytest.approx(1e3 * (TABLE[128] - TABLE[127]))
    assert got["step_max_mv"] == pytest.approx(1e3 * np.max(np.diff(TABLE)))
    assert of.error_margin(TABLE, 0.28, [0.05, -0.09]) == pytest.approx(30.0)
    assert of.error_margin(TABLE, 0.28, [-0.09, 0.05]) == pytest.approx(30.0)
    with pytest.raises(OffsetError):
        of.error_margin(TABLE, -0.1, [0.05])
    with pytest.raises(OffsetError):
        of.trim_figures(TABLE[::-1])


def test_worse_state_takes_the_threshold_further_from_zero_in_either_order():
    assert of.worse_state({"0": 0.004, "1": -0.009}) == -0.009
    assert of.worse_state({"0": -0.009, "1": 0.004}) == -0.009
    assert of.worse_state({"0": 0.0061, "1": 0.0059}) == 0.0061
    assert of.worse_state({"0": 0.0059, "1": 0.0061}) == 0.0061
    assert of.worse_state({"": -0.003}) == -0.003
    with pytest.raises(OffsetError):
        of.worse_state({"0": 0.004})
    with pytest.raises(OffsetError):
        of.worse_state({"0": 0.004, "1": float("nan")})


def test_collect_judges_the_worse_state_and_keeps_the_mean():
    raw = {"d0|0": [0.030, 5e-4], "d0|1": [0.018, 5e-4], "x0|": [-0.011, 5e-4]}
    final = {"d0|0": [0.0082, 5e-4], "d0|1": [-0.0040, 5e-4], "x0|": [0.0013, 5e-4]}
    for name in ("d1", "e0", "e1"):
        for state in ("0", "1"):
            raw[f"{name}|{state}"] = final[f"{name}|{state}"] = [0.0, 5e-4]
    raw["x1|"] = final["x1|"] = [0.0, 5e-4]
    result = {"chains": [4], "raw": {"4": raw}, "final": {"4": final}, "codes": {"4": [-9, 0, 0, 0, 4, 0]},
              "search": {"4": {"range_end": [0, 0, 0, 0, 0, 1]}}}
    rows = {r["slicer"]: r for r in of.collect([result])}
    assert rows["d0"]["residual"] == pytest.approx(0.0082)
    assert rows["d0"]["residual_mean"] == pytest.approx(0.0021)
    assert rows["d0"]["raw"] == pytest.approx(0.024)
    assert rows["d0"]["code"] == -9
    assert rows["x0"]["residual"] == pytest.approx(0.0013)
    assert rows["x1"]["range_end"] == 1
    del final["e1|1"]
    with pytest.raises(OffsetError):
        of.collect([result])


def test_figures_from_rows():
    rows = []
    for chain, name, raw, residual, shift in ((0, "d0", 0.05, 0.004, 0.013), (0, "e0", -0.08, -0.007, 0.012),
                                              (0, "x1", 0.02, 0.001, 0.0)):
        states = [residual + shift / 2, residual - shift / 2]
        rows.append({"chain": chain, "slicer": name, "raw": raw, "raw_shift": shift,
                     "raw_states": [raw + shift / 2, raw - shift / 2], "residual": of.worse_state(
                         {"0": states[0], "1": states[1]} if shift else {"": residual}),
                     "residual_mean": residual, "shift": shift, "states": states, "code": 7,
                     "range_end": int(name == "x1")})
    fig = of.figures(rows, TABLE, 0.28)
    assert fig["sch_samples"] == 3
    assert fig["sch_raw_mv"] == pytest.approx(80.0)
    assert fig["sch_trimmed_mv"] == pytest.approx(13.0)
    assert fig["sch_trimmed_mean_mv"] == pytest.approx(7.0)
    assert fig["sch_trimmed_d_mv"] == pytest.approx(10.5)
    assert fig["sch_tap_kick_mv"] == pytest.approx(13.0)
    assert fig["sch_range_end_count"] == 1
    assert fig["sch_error_margin_mv"] == pytest.approx(400 - 280 - 86)
    with pytest.raises(OffsetError):
        of.figures([], TABLE, 0.28)


# ------------------------------------------------------------------------------
# Summer gain at the ones level
# ------------------------------------------------------------------------------
def pulse_record(cursors, dt, before=3, after=16):
    """A pulse through the given cursors (main cursor first after `before`
    zeros), straight between them, on a grid that holds every cursor."""
    steps = int(round(of.bench.UI / dt))
    h = np.concatenate([np.zeros(before - 2), cursors, np.zeros(before + after + 1 - (before - 2) - len(cursors))])
    knots = np.arange(h.size) * steps
    return np.interp(np.arange(knots[-1] + 1), knots, h)


def test_ones_at_input_adds_every_cursor_magnitude_to_the_main_one():
    dt = of.bench.UI / 80
    cursors = [0.002, -0.005, 0.080, 0.012, -0.003, 0.001]
    record = pulse_record(cursors, dt)
    assert of.ones_at_input(record, dt) == pytest.approx(0.080 + 0.002 + 0.005 + 0.012 + 0.003 + 0.001)
    assert of.ones_at_input(2 * record, dt) == pytest.approx(2 * 0.103)


def test_ones_at_input_fails_on_a_garbled_or_short_record():
    dt = of.bench.UI / 80
    record = pulse_record([0.0, 0.0, 0.080, 0.012], dt)
    bad = record.copy()
    bad[100] = np.nan
    with pytest.raises(OffsetError):
        of.ones_at_input(bad, dt)
    with pytest.raises(OffsetError):
        of.ones_at_input(record[: 10 * 80], dt)
    with pytest.raises(OffsetError):
        of.ones_at_input(pulse_record([0.080, 0.012], dt, before=2)[40:], dt)
    with pytest.raises(OffsetError):
        of.ones_at_input(-record, dt)


def tanh_curve(width, gain=2.0):
    vin = np.arange(-0.4, 0.4 + 1e-9, 2e-3)
    return vin, gain * width * np.tanh(vin / width)


def test_ones_gain_known_answer_on_both_sides():
    curves = {"s0": tanh_curve(0.2), "s1": tanh_curve(0.2)}
    expected = 100 / np.cosh(0.13 / 0.2) ** 2
    pct, name, sign = of.ones_gain(curves, 0.03, 0.1)
    assert pct == pytest.approx(expected, rel=1e-3)
    assert sign == 1
    pct, name, sign = of.ones_gain(curves, -0.03, 0.1)
    assert pct == pytest.approx(expected, rel=1e-3)
    assert sign == -1
    assert of.ones_gain(curves, 0.0, 0.1)[0] == pytest.approx(100 / np.cosh(0.5) ** 2, rel=1e-3)


def test_ones_gain_picks_the_narrower_summer_in_either_order():
    narrow, wide = tanh_curve(0.1), tanh_curve(0.3)
    for curves in ({"s0": narrow, "s1": wide}, {"s0": wide, "s1": narrow}):
        pct, name, _ = of.ones_gain(curves, 0.0, 0.1)
        assert pct == pytest.approx(100 / np.cosh(1.0) ** 2, rel=1e-3)
        assert curves[name] is narrow


def test_ones_gain_refers_to_each_summer_own_gain_at_zero():
    curves = {"s0": tanh_curve(0.2, gain=1.0), "s1": tanh_curve(0.2, gain=4.0)}
    assert of.ones_gain(curves, 0.0, 0.1)[0] == pytest.approx(100 / np.cosh(0.5) ** 2, rel=1e-3)


def test_ones_gain_fails_on_bad_curves_and_levels():
    good = tanh_curve(0.2)
    with pytest.raises(OffsetError):
        of.ones_gain({"s0": good}, 0.0, 0.0)
    with pytest.raises(OffsetError):
        of.ones_gain({"s0": good}, 0.35, 0.1)
    with pytest.raises(OffsetError):
        of.ones_gain({}, 0.0, 0.1)
    with pytest.raises(OffsetError):
        of.ones_gain({"s0": (good[0][::-1], good[1][::-1])}, 0.0, 0.1)
    with pytest.raises(OffsetError):
        of.ones_gain({"s0": (good[0], -good[1])}, 0.0, 0.1)
    bad = good[1].copy()
    bad[3] = np.nan
    with pytest.raises(OffsetError):
        of.ones_gain({"s0": (good[0], bad)}, 0.0, 0.1)


def test_front_offsets_and_chain_gains_per_chain():
    results = [{"front": {"0": [0.02, 0.53], "2": [-0.04, 0.52]}}, {"front": {"1": [0.0, 0.53]}}]
    fronts = of.front_offsets(results, [0, 1, 2])
    assert fronts[2] == (-0.04, 0.52)
    curves = {(k, s): tanh_curve(0.2) for k in range(3) for s in ("s0", "s1")}
    gains = of.chain_gains(curves, fronts, 0.1)
    assert gains[2] == pytest.approx(100 / np.cosh(0.14 / 0.2) ** 2, rel=1e-3)
    assert gains[2] < gains[0] < gains[1]
    with pytest.raises(OffsetError):
        of.front_offsets(results, [0, 1, 2, 3])
    with pytest.raises(OffsetError):
        of.front_offsets(results + [{"front": {"1": [0.0, 0.5]}}], [0, 1, 2])
    with pytest.raises(OffsetError):
        of.front_offsets([{"front": {"0": [0.02]}}], [0])
    del curves[(1, "s1")]
    with pytest.raises(OffsetError):
        of.chain_gains(curves, fronts, 0.1)


def test_summer_curves_read_each_summer_and_fail_on_a_missing_one():
    vin = np.linspace(-0.4, 0.4, 9)
    raw = {"v(diff)": vin, "v(s0op_3)": 0.5 + vin, "v(s0on_3)": 0.5 - vin,
           "v(s1op_3)": 0.5 + 2 * vin, "v(s1on_3)": 0.5 - 2 * vin}
    curves = of.summer_curves(raw, [3])
    assert np.allclose(curves[(3, "s1")][1], 4 * vin)
    del raw["v(s1on_3)"]
    with pytest.raises(OffsetError):
        of.summer_curves(raw, [3])
    with pytest.raises(OffsetError):
        of.summer_curves({"v(s0op_3)": vin}, [3])


def test_summer_sweep_runs_both_summers_of_a_chain(tmp_path):
    header = spice.header("tt")
    cells = spice.cells_text(of.CELLS)
    rows = np.zeros((1, of.DEVICES))
    curves = of.run_summers([0], rows, {0: (0.0, 0.53)}, 0.7, "tt", header, cells, tmp_path)
    vin, s0 = curves[(0, "s0")]
    assert np.allclose(s0, curves[(0, "s1")][1])
    assert abs(np.interp(0.0, vin, s0)) < 1e-3
    assert of.slope_at(vin, s0, 0.0) > 1
    assert of.ones_gain({"s0": (vin, s0)}, 0.0, 0.05)[0] < 100


# ------------------------------------------------------------------------------
# Shared-library runs
# ------------------------------------------------------------------------------
class FakeShared:
    def __init__(self, values, vectors=None):
        self.values, self.vectors = values, vectors or {}

    def last(self, name):
        return self.values[name]

    def vector(self, name):
        return self.vectors[name]


def test_stream_decisions_read_op_below_on_as_one():
    values = {f"v({of.slicer_node(0, n)}.{pin})": (0.0 if (pin == "op") == (n == "d0") else 0.7)
              for n in of.SLICERS for pin in ("op", "on")}
    stream = of.Stream(FakeShared(values), [0], 0.7)
    assert stream.decisions(0.0) == {0: {"d0": 1, "e0": 0}}
    values[f"v({of.slicer_node(0, 'e0')}.op)"] = 0.70
    values[f"v({of.slicer_node(0, 'e0')}.on)"] = 0.69
    with pytest.raises(OffsetError):
        stream.decisions(0.0)


class LateShared(FakeShared):
    """A latch that resolves a given time after its read."""

    def __init__(self, values, resolves_at):
        super().__init__(values)
        self.time, self.resolves_at, self.commands = 1e-9, resolves_at, []

    def command(self, text, check=True):
        self.commands.append(text)
        m = re.fullmatch(r"stop when time = (\S+)", text)
        if m:
            self.stop = float(m.group(1))
        if text == "resume":
            self.time = self.stop
        return []

    def last(self, name):
        if name == "time":
            return self.time
        if name == f"v({of.slicer_node(0, 'd0')}.on)" and self.time < self.resolves_at:
            return self.values[f"v({of.slicer_node(0, 'd0')}.op)"] + 0.005
        return self.values[name]


def test_stream_reads_an_unresolved_latch_again_and_lists_it_late():
    values = {f"v({of.slicer_node(0, n)}.{pin})": (0.0 if (pin == "op") == (n == "d0") else 0.7)
              for n in of.SLICERS for pin in ("op", "on")}
    shared = LateShared(values, 1e-9 + 2 * of.LATE_STEP)
    stream = of.Stream(shared, [0], 0.7)
    assert stream.decisions(0.0, 1e-9) == {0: {"d0": 1, "e0": 0}}
    assert stream.late == {(0, "d0")} and stream.late_reads == 1
    assert shared.time == pytest.approx(1e-9 + 2 * of.LATE_STEP)
    assert stream.last[0] == {"d0": 1, "e0": 0}
    never = of.Stream(LateShared(values, 1.0), [0], 0.7)
    with pytest.raises(OffsetError):
        never.decisions(0.0, 1e-9)
    assert of.LATE_READS * of.LATE_STEP <= 20e-12


def test_stream_mean_over_the_last_cycle():
    time = np.linspace(0, 3 * of.CYCLE, 3001)
    wave = 0.4 + 0.1 * np.sin(2 * np.pi * time / of.CYCLE) + np.where(time < 2 * of.CYCLE, 0.2, 0.0)
    stream = of.Stream(FakeShared({}, {"time": list(time), "v(a)": list(wave)}), [0], 0.7)
    assert stream.mean("v(a)") == pytest.approx(0.4, abs=1e-4)
    assert stream.mean("v(a)", of.CYCLE) == pytest.approx(0.6, abs=1e-4)
    short = of.Stream(FakeShared({}, {"time": [0.0, 1e-12], "v(a)": [0.0, 0.0]}), [0], 0.7)
    with pytest.raises(OffsetError):
        short.mean("v(a)")


RUSAGE = ["stdout Total iterations = 2500", "stdout Transient iterations = 2400",
          "stdout Transient timepoints = 750", "stdout Transient analysis time = 3.1"]


def test_run_counts_split_the_operating_point_from_the_transient():
    assert of.run_counts(RUSAGE) == {"op_iterations": 100, "tran_iterations": 2400, "time_points": 750}
    with pytest.raises(OffsetError):
        of.run_counts(RUSAGE[1:])
    with pytest.raises(OffsetError):
        of.run_counts(RUSAGE + ["stdout Transient timepoints = 12"])
    with pytest.raises(OffsetError):
        of.run_counts([RUSAGE[0], RUSAGE[1], "stdout Transient timepoints = 7.5e2"])
    with pytest.raises(OffsetError):
        of.run_counts(["stdout Total iterations = 10", RUSAGE[1], RUSAGE[2]])


def test_chain_devices_counts_each_block_by_its_instances():
    cells = "".join(f".subckt {name} a b\n" + "Nx a b 0 0 nmos_lvt\n" * count + "Rx a b 1k\n.ends\n"
                    for name, count in (("rx_term", 0), ("ctle_stage", 3), ("dfe_summer", 5),
                                        ("strongarm", 7), ("clk_buf", 11)))
    assert of.chain_devices(cells) == 2 * 3 + 2 * 5 + 6 * 7 + 2 * 11
    with pytest.raises(OffsetError):
        of.chain_devices(cells.replace(".subckt clk_buf", ".subckt clk_other"))
    real = spice.cells_text(of.CELLS)
    assert of.chain_devices(real) == 344


def test_ngshared_error_lines():
    assert ngshared.error_line("stderr Error: no such vector v(x)")
    assert ngshared.error_line("stderr doAnalyses: TRAN:  Timestep too small")
    assert not ngshared.error_line("stderr Warning: Dynamic gmin stepping failed")
    assert not ngshared.error_line("stdout unrecognized parameter (version) - ignored")
    assert not ngshared.error_line("stderr simulation interrupted")


def test_ngshared_pauses_alters_and_resumes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 a 0 0\nr1 a m 1k\nc1 m 0 1p\n.end\n")
    code = ("import sys\n"
            f"sys.path.insert(0, {str(ROOT)!r})\n"
            "from rajolo import ngshared\n"
            "s = ngshared.Shared()\n"
            f"s.load({str(deck)!r})\n"
            "s.command('stop when time = 2n')\n"
            "s.command('tran 10p 6n 0 20p')\n"
            "print(s.last('time'), s.last('v(m)'))\n"
            "s.command('alter v1 dc = 1')\n"
            "s.command('delete all')\n"
            "s.command('stop when time = 4n')\n"
            "s.command('resume')\n"
            "print(s.last('time'), s.last('v(m)'))\n"
            "try:\n"
            "    s.last('v(nothing)')\n"
            "except ngshared.SharedError:\n"
            "    print('missing vector fails')\n")
    import subprocess
    run = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.strip().splitlines()
    first, second = [list(map(float, line.split())) for line in lines[:2]]
    assert first == [pytest.approx(2e-9), pytest.approx(0.0, abs=1e-9)]
    assert second[0] == pytest.approx(4e-9)
    assert second[1] == pytest.approx(1 - math.exp(-2), rel=1e-3)
    assert lines[2] == "missing vector fails"
