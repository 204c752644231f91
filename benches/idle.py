#!/usr/bin/env python3
# ==============================================================================
# idle.py -- transistor lane through mission, idle and wake
# ==============================================================================
"""Idle bench: the lane's transistors on a quiet line with held codes,
through mission, idle (pd high) and wake.

Inside `signoff run` the corner header, the block netlists and the run
folder come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. By
hand: idle.py --corner tt [--folder F].
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rajolo import bench, measure, spice  # noqa: E402

ROOT = spice.ROOT
CELLS = ["rx_term", "ctle_stage", "dfe_summer", "strongarm", "phase_interp", "clk_buf", "deser"]

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
CYCLE = bench.CYCLE
WORD = bench.WORD
CLOCK_FIRST_RISE = 20e-12
RESET_RELEASE = 0.5e-9
PD_RISE = 2.2e-9
PD_FALL = 5.4e-9
STOP = 7.2e-9
PD_EDGE = 20e-12
MAX_STEP = "1p"
BREAKPOINTS = False
SOLVER = "klu"
# Power and trim windows, whole 6 GHz cycles ending on pd's edge or the stop
MISSION_CYCLES = 6
IDLE_CYCLES = 12
TRIM_CYCLES = 2
# A trim gate within two codes of its mission level has nothing to recover
TAU_FLOOR = 2e-3
# Stopped and relatched edges are looked for this long after each pd edge
STOP_LATENCY = 2 * CYCLE
WAKE_LATENCY = 0.5e-9

# ------------------------------------------------------------------------------
# Held codes
# ------------------------------------------------------------------------------
# Data and edge codes 32 steps apart, as the lane's separation. Each slicer
# gets its own trim, both signs among them, so that on the quiet line every
# slicer holds a known decision away from its threshold.
CODES = (("pid", 40, 7), ("pix", 72, 7), ("ba", 3, 3), ("bb", 3, 3), ("tap", 6, 5))
TRIMS = {"d0": 40, "d1": -40, "e0": 60, "e1": -60, "x0": -40, "x1": 40}
SLICERS = bench.LANE_SLICERS
GROUPS = bench.SUPPLY_GROUPS
CLOCKS = ("ci", "cib", "cq", "cqb")
WORD_NAMES = bench.WORD_NAMES
SLICER_CLOCKS = ("ckdp", "ckdn", "ckxp", "ckxn")
DESER_CLOCKS = ("clkd", "clkdb", "clkx", "clkxb")


class IdleError(RuntimeError):
    """An idle run that failed one of the bench's own checks."""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def window_mean(t, v, start, stop):
    """Mean of v over [start, stop] by the trapezoid rule, the ends
    interpolated."""
    t, v = measure._arrays(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise IdleError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def cycle_power(t, current, vdd, stop, cycles):
    """Power drawn from a supply source, averaged over whole 6 GHz cycles
    that end at stop. An ngspice source current is negative when it
    delivers power."""
    if cycles < 1:
        raise IdleError("a power window needs a whole cycle")
    return -vdd * window_mean(t, current, stop - cycles * CYCLE, stop)


def rising_count(t, v, vdd, start, stop):
    edges = measure.crossings(t, v, vdd / 2)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def missing_edges(t, v, vdd, start, stop, period):
    """Rising edges short of the fewest that a clock of this period shows
    in the window."""
    if not stop - start >= period:
        raise IdleError("window shorter than one clock period")
    least = int(np.floor((stop - start) / period + 1e-9))
    return max(0, least - rising_count(t, v, vdd, start, stop))


def clock_phase(t, v, vdd, start, stop, reference):
    """Mean place of a clock's rising edges in the 6 GHz cycle, after
    reference, as a circular mean in seconds."""
    edges = measure.crossings(t, v, vdd / 2)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise IdleError(f"no rising edge between {start:.4e} and {stop:.4e} s")
    angle = 2 * np.pi * (edges - reference) / CYCLE
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean % (2 * np.pi)) * CYCLE / (2 * np.pi))


def phase_shift(before, after):
    """Signed shift between two places in the cycle, wrapped to half a cycle."""
    shift = (after - before + CYCLE / 2) % CYCLE - CYCLE / 2
    return float(shift)


def recovery_tau(t, v, final, first, last, floor=TAU_FLOOR):
    """Time constant with which v returns to final between first and last,
    from its deficit averaged over two cycles before each. A deficit at
    first within floor leaves nothing to recover, and gives 0."""
    early = window_mean(t, v, first - 2 * CYCLE, first) - final
    late = window_mean(t, v, last - 2 * CYCLE, last) - final
    if abs(early) <= floor:
        return 0.0
    if early * late <= 0 or abs(late) >= abs(early):
        raise IdleError(f"deficit of {1e3 * early:.2f} mV became {1e3 * late:.2f} mV, no first-order recovery")
    return float((last - first) / np.log(early / late))


def level(t, v, vdd, at):
    """Logic level of a node at one instant; a node within 10 % of the
    supply of mid-rail is no level at all."""
    value = float(measure.sample(t, v, at))
    if abs(value - vdd / 2) < 0.1 * vdd:
        raise IdleError(f"node at {value:.3f} V at {at:.4e} s has no logic level")
    return int(value > vdd / 2)


def worst_shift(before, after):
    """Largest change of any slicer's level, by magnitude, and its slicer."""
    if not before or set(before) != set(after):
        raise IdleError("levels before and after differ in their slicers")
    name = max(sorted(before), key=lambda s: abs(after[s] - before[s]))
    return abs(after[name] - before[name]), name


def changed(before, after):
    """Count of names whose held state differs."""
    if set(before) != set(after):
        raise IdleError("states before and after differ in their names")
    return sum(int(before[k] != after[k]) for k in before)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def idle_deck(header, cells, corner, vdd, breakpoints=BREAKPOINTS, solver=SOLVER):
    rx_lane = (ROOT / "spice" / "rx_lane.sp").read_text()
    reset = [(0.0, 1.0), (RESET_RELEASE, 1.0), (RESET_RELEASE + PD_EDGE, 0.0)]
    power_down = [(0.0, 0.0), (PD_RISE, 0.0), (PD_RISE + PD_EDGE, 1.0),
                  (PD_FALL, 1.0), (PD_FALL + PD_EDGE, 0.0)]
    lines = ["* supplies, one per block group"]
    lines += [f"vdd_{g} vdd_{g} 0 {{vdd}}" for g in GROUPS]
    lines += [
        "* quiet transmitter behind its AC coupling",
        f"vtxp txsp 0 {bench.TX_CM}",
        f"vtxn txsn 0 {bench.TX_CM}",
        f"rtxp txsp txp {bench.SOURCE_OHMS}",
        f"rtxn txsn txn {bench.SOURCE_OHMS}",
        f"ctxp txp 0 {{{bench.PAD}*cscale}}",
        f"ctxn txn 0 {{{bench.PAD}*cscale}}",
        f"cacp txp padp {bench.AC_CAP}",
        f"cacn txn padn {bench.AC_CAP}",
        bench.quadrature_clocks(vdd, CLOCK_FIRST_RISE, breakpoints=breakpoints),
        "* codes and controls from the logic",
    ]
    lines += [bench.static_code(name, value, width, vdd) for name, value, width in CODES]
    lines += [bench.static_code(f"t{s}", bench.sign_magnitude(TRIMS[s]), 8, vdd) for s in SLICERS]
    lines += [
        "vcal cal 0 0",
        control_source("pd", power_down, vdd, breakpoints),
        control_source("rst", reset, vdd, breakpoints),
    ]
    lines += bench.lane_instance()
    if solver == "klu":
        lines += [".options klu"]
    lines += [f".tran {MAX_STEP} {STOP:.4e}", ".control", "save " + " ".join(saved_vectors()), "run",
              "write idle.raw " + " ".join(saved_vectors()), "rusage time", ".endc"]
    return spice.compose(rx_lane + "\n".join(lines), corner, [], title="idle",
                         header_text=header, cells=cells)


def control_source(name, points, vdd, breakpoints):
    if breakpoints:
        return f"v{name} {name} 0 {bench.pwl_text(points, vdd)}"
    return f"b{name} {name} 0 v={{{bench.table_text(points, vdd)}}}"


def saved_vectors():
    inner = list(SLICER_CLOCKS) + list(DESER_CLOCKS) + ["c2p", "c2n", "s0p", "s0n", "s1p", "s1n", "slicer_en"]
    inner += [f"q{s}" for s in SLICERS]
    inner += [f"x{s}.{n}" for s in SLICERS for n in ("ap", "an")]
    saved = [f"v(xlane.{n})" for n in inner]
    saved += [f"v({w}{i})" for w in WORD_NAMES for i in range(8)]
    saved += ["v(clk_word)", "v(clk_logic)", "v(pd)"]
    saved += [f"i(vdd_{g})" for g in GROUPS]
    saved += [f"v({c})" for c in CLOCKS] + [f"i(v{c})" for c in CLOCKS]
    return saved


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------
def vector(w, name):
    for key in (f"v(xlane.{name})", f"xlane.{name}", f"v({name})", name):
        if key in w:
            return w[key]
    raise IdleError(f"no vector {name} in the raw file")


def strobe_before(t, clock, vdd, at):
    """Last rising edge of a word clock before at, where the words are steady."""
    edges = measure.crossings(t, clock, vdd / 2)
    edges = edges[edges < at]
    if edges.size == 0:
        raise IdleError(f"no word clock edge before {at:.4e} s")
    return float(edges[-1])


def slicer_states(w, vdd, at):
    t = w["time"]
    return {s: level(t, vector(w, f"q{s}"), vdd, at) for s in SLICERS}


def word_states(w, vdd, names, at):
    t = w["time"]
    strobe = strobe_before(t, vector(w, "clk_word"), vdd, at)
    return {f"{n}{i}": level(t, vector(w, f"{n}{i}"), vdd, strobe) for n in names for i in range(8)}


def trim_levels(w, stop, cycles=TRIM_CYCLES):
    """Auxiliary gate difference (ap - an) of every slicer in volts,
    averaged over whole cycles to stop, because each clock edge kicks both
    gates."""
    t = w["time"]
    start = stop - cycles * CYCLE
    return {s: window_mean(t, vector(w, f"x{s}.ap") - vector(w, f"x{s}.an"), start, stop) for s in SLICERS}


def measure_run(w, vdd):
    t = w["time"]
    fig = {}
    step = measure.STEP
    mission_start = PD_RISE - MISSION_CYCLES * CYCLE
    idle_start = PD_RISE + STOP_LATENCY
    wake_start = PD_FALL + WAKE_LATENCY

    # power by group, mission and idle
    mission = idle = 0.0
    for g in GROUPS:
        current = vector(w, f"i(vdd_{g})")
        fig[f"sch_mission_{g}_mw"] = 1e3 * cycle_power(t, current, vdd, PD_RISE, MISSION_CYCLES)
        fig[f"sch_idle_{g}_uw"] = 1e6 * cycle_power(t, current, vdd, PD_FALL, IDLE_CYCLES)
        mission += fig[f"sch_mission_{g}_mw"]
        idle += 1e-3 * fig[f"sch_idle_{g}_uw"]
    fig["sch_mission_power_mw"] = mission
    fig["sch_idle_power_mw"] = idle
    if not mission > 0:
        raise IdleError(f"mission power of {mission:.4g} mW")
    fig["sch_idle_power_pct"] = 100 * idle / mission

    # bench clocks into the interpolators, beside the supplies
    clock_in = sum(vector(w, f"v({c})") * -vector(w, f"i(v{c})") for c in CLOCKS)
    fig["sch_mission_clock_in_mw"] = 1e3 * window_mean(t, clock_in, mission_start, PD_RISE)
    fig["sch_idle_clock_in_uw"] = 1e6 * window_mean(t, clock_in, PD_FALL - IDLE_CYCLES * CYCLE, PD_FALL)

    # clocks through idle
    fig["sch_idle_slicer_clock_edges"] = sum(rising_count(t, vector(w, c), vdd, idle_start, PD_FALL)
                                             for c in SLICER_CLOCKS)
    fig["sch_idle_deser_clock_missing"] = sum(missing_edges(t, vector(w, c), vdd, idle_start, PD_FALL, CYCLE)
                                              for c in ("clkd", "clkdb"))
    fig["sch_idle_logic_clocks"] = rising_count(t, vector(w, "clk_logic"), vdd, idle_start, PD_FALL)
    fig["sch_idle_logic_clocks_expected"] = int(np.floor((PD_FALL - idle_start) / WORD + 1e-9))
    fig["sch_idle_logic_clock_missing"] = missing_edges(t, vector(w, "clk_logic"), vdd, idle_start, PD_FALL, WORD)
    fig["sch_wake_slicer_clock_missing"] = sum(missing_edges(t, vector(w, c), vdd, wake_start, STOP, CYCLE)
                                               for c in SLICER_CLOCKS)

    # codes: clock phases against the bench's I clock
    reference = float(measure.crossings(t, vector(w, "ci"), vdd / 2)[0])
    # The deserialiser clock moves by about one step while the slicer stage of
    # its buffer is stopped; it is printed, and the codes are judged on the
    # slicer clocks after wake.
    fig["sch_idle_deser_clock_shift_ps"] = 1e12 * phase_shift(
        clock_phase(t, vector(w, "clkd"), vdd, mission_start, PD_RISE, reference),
        clock_phase(t, vector(w, "clkd"), vdd, idle_start, PD_FALL, reference))
    shifts = {
        "data": phase_shift(clock_phase(t, vector(w, "ckdp"), vdd, mission_start, PD_RISE, reference),
                            clock_phase(t, vector(w, "ckdp"), vdd, wake_start, STOP, reference)),
        "edge": phase_shift(clock_phase(t, vector(w, "ckxp"), vdd, mission_start, PD_RISE, reference),
                            clock_phase(t, vector(w, "ckxp"), vdd, wake_start, STOP, reference)),
    }
    for name, shift in shifts.items():
        fig[f"sch_wake_{name}_phase_shift_steps"] = shift / step
    phase_errors = sum(int(abs(shift) > step / 2) for shift in shifts.values())

    # codes: latched decisions and words
    before = slicer_states(w, vdd, PD_RISE)
    held = slicer_states(w, vdd, PD_FALL)
    woken = slicer_states(w, vdd, STOP)
    slicer_errors = changed(before, held) + changed(before, woken)
    frozen = changed(word_states(w, vdd, ("edge", "err"), idle_start + 2 * WORD),
                     word_states(w, vdd, ("edge", "err"), PD_FALL))
    loaded = changed(word_states(w, vdd, ("data",), PD_RISE), word_states(w, vdd, ("data",), PD_FALL))
    fig["sch_idle_code_errors"] = phase_errors + slicer_errors + frozen + loaded

    # trim levels at the auxiliary gates
    # They follow the summers' output common mode down in idle and back up on
    # wake, so their shifts depend on the idle's length; the wake's time
    # constant does not.
    gates = trim_levels(w, PD_RISE, MISSION_CYCLES)
    fig["sch_mission_trim_min_mv"] = 1e3 * min(abs(v) for v in gates.values())
    for when, at in (("idle", PD_FALL), ("wake", STOP)):
        shift, name = worst_shift(gates, trim_levels(w, at))
        fig[f"sch_{when}_trim_shift_mv"] = 1e3 * shift
        print(f"idle: worst trim shift to the end of {when} on {name}", file=sys.stderr)
    taus = {}
    for s in SLICERS:
        common = (vector(w, f"x{s}.ap") + vector(w, f"x{s}.an")) / 2
        final = window_mean(t, common, mission_start, PD_RISE)
        taus[s] = recovery_tau(t, common, final, wake_start, STOP)
    fig["sch_wake_trim_tau_ns"] = 1e9 * max(taus.values())
    return fig


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def setting():
    """Corner, header, block netlists and run folder, from signoff or from arguments."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        corner, header = spice.corner_from_env()
        cells = spice.cells_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        corner = args.corner
        header = spice.header(corner)
        cells = spice.cells_text(CELLS)
        folder = Path(args.folder or ROOT / "build" / "work" / "idle" / corner)
        vdd = spice.corners()[corner]["vdd"]
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, cells, folder, vdd


def cpu_now():
    now = os.times()
    return now.children_user + now.children_system + now.user + now.system


REQUIRED = ("sch_mission_power_mw", "sch_idle_power_mw", "sch_idle_power_pct", "sch_idle_fe_uw", "sch_idle_dfe_uw",
            "sch_idle_trim_shift_mv", "sch_wake_trim_shift_mv", "sch_wake_trim_tau_ns", "sch_idle_code_errors",
            "sch_idle_logic_clock_missing", "sch_idle_deser_clock_missing", "sch_idle_slicer_clock_edges",
            "sch_wake_slicer_clock_missing")


def main():
    corner, header, cells, folder, vdd = setting()
    start = cpu_now()
    fig, failures = {}, []
    try:
        spent = []
        spice.run_log(idle_deck(header, cells, corner, vdd), folder, "idle", spent)
        fig["sch_idle_spice_cpu_s"] = spent[0]
        fig.update(measure_run(spice.read_raw(folder / "idle.raw"), vdd))
    except (IdleError, spice.SpiceError, measure.MeasureError, OSError, KeyError, ValueError) as exc:
        failures.append(str(exc))
    fig["sch_idle_cpu_s"] = cpu_now() - start

    for name in sorted(fig):
        value = fig[name]
        print(f"{name} = {value:d}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")
    sys.stdout.flush()
    failures += [f"no figure {name}" for name in REQUIRED if name not in fig]
    for f in failures:
        print(f"idle: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
