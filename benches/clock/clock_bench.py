#!/usr/bin/env python3
# ==============================================================================
# clock_bench.py -- unit benches of phase_interp and clk_buf
# ==============================================================================
"""Unit benches of the clock path.

Usage: clock_bench.py CORNER [static|buffer|powerdown|hold|op|lane|curve ...]

With no bench named, all but lane and curve run. lane runs the whole lane
with a quiet transmitter for the spacing of its slicer clocks. curve reads
the waveforms that benches/pi_sweep.py left for the corner and writes the
code-to-phase table and plot next to them. The buffer bench fails when en
low does not stop the slicer pair or stops the deserialiser pair. Runs go
to build/work/clock/<bench>_<corner>.
"""

import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent))

from rajolo import bench, clocks, measure, spice  # noqa: E402
import pi_sweep  # noqa: E402

WORK = spice.ROOT / "build" / "work" / "clock"
CYCLE = bench.CYCLE
LSB = CYCLE / 128
FIRST_RISE = 20e-12
SETTLE = 1.0e-9
HELD_CODES = (0, 16, 64)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def vdd_of(corner):
    return spice.corners()[corner]["vdd"]


def run(template, corner, fields, blocks):
    body = (HERE / f"{template}.cir").read_text()
    for field, text in fields.items():
        body = body.replace(field, text)
    deck = spice.compose(body, corner, blocks, title=template.replace("_", " "))
    folder = WORK / f"{template}_{corner}"
    spice.run(deck, folder, template)
    return spice.read_raw(folder / f"{template}.raw")


def rising(time, voltage, threshold):
    return measure.crossings(time, voltage, threshold, rising=True)


def falling(time, voltage, threshold):
    return measure.crossings(time, voltage, threshold, rising=False)


def after(times, start):
    return times[times > start]


def average_power(waves, source, vdd, start, stop):
    t = waves["time"]
    keep = (t >= start) & (t <= stop)
    return -np.trapezoid(waves[source][keep], t[keep]) / (t[keep][-1] - t[keep][0]) * vdd


def edge_time(time, voltage, low, high, start, rise=True):
    """First 20-80 % transition time after start."""
    cross = rising if rise else falling
    a = after(cross(time, voltage, low if rise else high), start)[0]
    b = after(cross(time, voltage, high if rise else low), a)[0]
    return b - a


def report(name, value, scale=1.0, digits=3):
    print(f"{name} = {value * scale:.{digits}f}")


# ------------------------------------------------------------------------------
# Held code: delay, spacing, duty, edges and power with the lane loads
# ------------------------------------------------------------------------------
def spacing(waves, even, odd, vdd, start, stop=np.inf):
    """Mean even-to-odd spacing of the pair between start and stop."""
    t = waves["time"]
    first = after(clocks.rising_edges(t, waves[f"v({even})"], vdd / 2), start)
    first = first[first < stop]
    second = after(clocks.rising_edges(t, waves[f"v({odd})"], vdd / 2), first[0])
    second = second[second < stop]
    return float(np.mean(clocks.pair_spacings(first, second)))


def static(corner):
    vdd = vdd_of(corner)
    half = vdd / 2
    for code in HELD_CODES:
        stop = SETTLE + 3 * CYCLE
        waves = run("pi_static", corner, {
            "@CLOCKS@": bench.quadrature_clocks(vdd, FIRST_RISE),
            "@CODE@": bench.static_code("c", code, 7, vdd),
            "@STOP@": f"{stop:.6e}",
        }, ["phase_interp", "clk_buf"])
        t = waves["time"]
        ci = after(rising(t, waves["v(ci)"], half), SETTLE)[0]
        pp_r = after(rising(t, waves["v(pi_p)"], half), ci)[0]
        pp_f = after(falling(t, waves["v(pi_p)"], half), pp_r)[0]
        pp_r2 = after(rising(t, waves["v(pi_p)"], half), pp_f)[0]
        sp_r = after(rising(t, waves["v(sp)"], half), pp_r)[0]
        sp_f = after(falling(t, waves["v(sp)"], half), sp_r)[0]
        sp_r2 = after(rising(t, waves["v(sp)"], half), sp_f)[0]
        dp_r = after(rising(t, waves["v(dp)"], half), ci)[0]
        dn_f = after(falling(t, waves["v(dn)"], half), dp_r - CYCLE / 4)[0]
        tag = f"pi_code{code}"
        report(f"{tag}_delay_ci_sp_ps", sp_r - ci, 1e12)
        report(f"{tag}_delay_ci_pi_ps", pp_r - ci, 1e12)
        report(f"{tag}_pi_spacing_ps", spacing(waves, "pi_p", "pi_n", vdd, SETTLE), 1e12)
        report(f"{tag}_sp_spacing_ps", spacing(waves, "sp", "sn", vdd, SETTLE), 1e12)
        report(f"{tag}_dp_spacing_ps", spacing(waves, "dp", "dn", vdd, SETTLE), 1e12)
        report(f"{tag}_dp_skew_ps", dn_f - dp_r, 1e12)
        report(f"{tag}_pi_duty_pct", (pp_f - pp_r) / (pp_r2 - pp_r), 100, 2)
        report(f"{tag}_sp_duty_pct", (sp_f - sp_r) / (sp_r2 - sp_r), 100, 2)
        report(f"{tag}_buf_delay_rise_ps", sp_r - pp_r, 1e12)
        report(f"{tag}_buf_delay_fall_ps", sp_f - pp_f, 1e12)
        report(f"{tag}_sp_rise_ps", edge_time(t, waves["v(sp)"], 0.2 * vdd, 0.8 * vdd, ci), 1e12)
        report(f"{tag}_sp_fall_ps", edge_time(t, waves["v(sp)"], 0.2 * vdd, 0.8 * vdd, ci, False), 1e12)
        window = (SETTLE, SETTLE + 2 * CYCLE)
        report(f"{tag}_power_pi_mw", average_power(waves, "i(vpi)", vdd, *window), 1e3, 4)
        report(f"{tag}_power_buf_mw", average_power(waves, "i(vbuf)", vdd, *window), 1e3, 4)


# ------------------------------------------------------------------------------
# Clock buffer with its slicers, en dropped for six cycles
# ------------------------------------------------------------------------------
# en falls in the middle of a cycle. The first cycle after each en edge is
# left out of the figures.
BUF_DUTY = 0.45                    # a mixer's duty cycle at ss
BUF_START = 50e-12
BUF_OFF = BUF_START + 6.3 * CYCLE
BUF_ON = BUF_OFF + 6 * CYCLE
BUF_STOP = BUF_ON + 4 * CYCLE
IDLE_LEVEL = 0.1


def buffer_drive(vdd):
    ramp = bench.EDGE
    width = BUF_DUTY * CYCLE - ramp
    lines = []
    for name, delay in (("inp", 0.0), ("inn", CYCLE / 2)):
        lines.append(f"v{name} {name}_s 0 pulse(0 {vdd} {BUF_START + delay:.6e} {ramp:.4e} {ramp:.4e} "
                     f"{width:.6e} {CYCLE:.6e})")
        lines.append(f"r{name} {name}_s {name} {bench.SOURCE_OHMS}")
    lines.append(f"ven en_s 0 pwl(0 {vdd} {BUF_OFF:.6e} {vdd} {BUF_OFF + ramp:.6e} 0 "
                 f"{BUF_ON:.6e} 0 {BUF_ON + ramp:.6e} {vdd})")
    lines.append(f"ren en_s en {bench.SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def buffer(corner):
    """Returns the list of gating checks that failed."""
    vdd = vdd_of(corner)
    half = vdd / 2
    waves = run("clk_buf", corner, {"@DRIVE@": buffer_drive(vdd), "@STOP@": f"{BUF_STOP:.6e}"},
                ["clk_buf", "strongarm"])
    t = waves["time"]
    t0 = BUF_START + 2 * CYCLE - 1e-12
    in_r = after(rising(t, waves["v(inp)"], half), t0)[0]
    in_f = after(falling(t, waves["v(inp)"], half), in_r)[0]
    sp_r = after(rising(t, waves["v(sp)"], half), in_r)[0]
    sp_f = after(falling(t, waves["v(sp)"], half), in_f)[0]
    dp_r = after(rising(t, waves["v(dp)"], half), in_r)[0]
    dn_f = after(falling(t, waves["v(dn)"], half), dp_r - CYCLE / 4)[0]
    running = {name: waves[f"v({name})"][(t > t0) & (t < BUF_OFF)] for name in ("sp", "sn", "dp", "dn")}
    report("buf_delay_rise_ps", sp_r - in_r, 1e12)
    report("buf_delay_fall_ps", sp_f - in_f, 1e12)
    report("buf_delay_dp_ps", dp_r - in_r, 1e12)
    report("buf_spacing_ps", spacing(waves, "sp", "sn", vdd, t0, BUF_OFF), 1e12)
    report("buf_dp_spacing_ps", spacing(waves, "dp", "dn", vdd, t0, BUF_OFF), 1e12)
    report("buf_dp_skew_ps", dn_f - dp_r, 1e12)
    for name in ("sp", "sn", "dp"):
        report(f"buf_{name}_rise_ps", edge_time(t, waves[f"v({name})"], 0.2 * vdd, 0.8 * vdd, t0), 1e12)
        report(f"buf_{name}_fall_ps", edge_time(t, waves[f"v({name})"], 0.2 * vdd, 0.8 * vdd, t0, False), 1e12)
    report("buf_power_mw", average_power(waves, "i(vbuf)", vdd, t0, t0 + 2 * CYCLE), 1e3, 4)
    report("buf_slicer_power_uw", average_power(waves, "i(vsl)", vdd, t0, t0 + 2 * CYCLE), 1e6, 2)

    # Idle: slicer pair still and low, deserialiser pair running
    idle = (t > BUF_OFF + CYCLE) & (t < BUF_ON)
    cycles = int((BUF_ON - BUF_OFF - CYCLE) / CYCLE)
    dp_edges = rising(t[idle], waves["v(dp)"][idle], half).size
    dn_edges = rising(t[idle], waves["v(dn)"][idle], half).size
    report("buf_idle_sp_max_v", waves["v(sp)"][idle].max(), 1, 4)
    report("buf_idle_sn_max_v", waves["v(sn)"][idle].max(), 1, 4)
    report("buf_idle_dp_edges", dp_edges, 1, 0)
    report("buf_idle_dn_edges", dn_edges, 1, 0)
    report("buf_idle_cycles", cycles, 1, 0)
    report("buf_idle_power_mw", average_power(waves, "i(vbuf)", vdd, BUF_OFF + CYCLE, BUF_ON), 1e3, 4)
    report("buf_idle_slicer_power_uw", average_power(waves, "i(vsl)", vdd, BUF_OFF + CYCLE, BUF_ON), 1e6, 2)

    # Wake: slicer pair back
    woken = (t > BUF_ON + CYCLE)
    sp_back = rising(t[woken], waves["v(sp)"][woken], half).size
    sn_back = rising(t[woken], waves["v(sn)"][woken], half).size
    report("buf_wake_sp_edges", sp_back, 1, 0)
    report("buf_wake_sn_edges", sn_back, 1, 0)

    failures = []
    limit = IDLE_LEVEL * vdd
    if waves["v(sp)"][idle].max() > limit or waves["v(sn)"][idle].max() > limit:
        failures.append(f"slicer clock above {limit:.3f} V with en low")
    if not cycles <= dp_edges <= cycles + 1 or not cycles <= dn_edges <= cycles + 1:
        failures.append(f"{dp_edges} dp and {dn_edges} dn edges in {cycles} idle cycles")
    if min(running["dp"].max(), running["sp"].max()) < 0.9 * vdd:
        failures.append("a clock does not reach the rail while running")
    if sp_back < 2 or sn_back < 2:
        failures.append("slicer pair does not restart after en rises")
    return failures


# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------
def powerdown(corner):
    vdd = vdd_of(corner)
    stop = 2.0e-9
    waves = run("pi_powerdown", corner, {
        "@CLOCKS@": bench.quadrature_clocks(vdd, FIRST_RISE),
        "@CODE@": bench.static_code("c", 40, 7, vdd),
        "@STOP@": f"{stop:.6e}",
    }, ["phase_interp"])
    t = waves["time"]
    late = t > 1.2e-9
    report("pi_pd_outp_max_v", waves["v(pi_p)"][late].max(), 1, 4)
    report("pi_pd_outn_min_v", waves["v(pi_n)"][late].min(), 1, 4)
    report("pi_pd_power_uw", average_power(waves, "i(vpi)", vdd, 1.2e-9, stop), 1e6, 3)
    report("pi_run_power_mw", average_power(waves, "i(vpi)", vdd, 1.0e-9 - 2 * CYCLE, 1.0e-9), 1e3, 4)


# ------------------------------------------------------------------------------
# Slicer clocks in the lane, data and edge pairs
# ------------------------------------------------------------------------------
LANE_CODES = (0, 40)
LANE_SEPARATION = 32


def lane_codes(data_code, vdd):
    """Static codes of a quiet lane: boosts 3, tap and trims 0."""
    edge_code = (data_code + LANE_SEPARATION) % 128
    text = bench.static_code("pid", data_code, 7, vdd) + bench.static_code("pix", edge_code, 7, vdd)
    text += bench.static_code("ba", 3, 3, vdd) + bench.static_code("bb", 3, 3, vdd)
    text += bench.static_code("tap", 0, 5, vdd)
    for slicer in ("td0", "td1", "te0", "te1", "tx0", "tx1"):
        text += bench.static_code(slicer, 0, 8, vdd)
    return text


def lane(corner):
    """Spacing of ckdp/ckdn and ckxp/ckxn with every block of the lane in place."""
    vdd = vdd_of(corner)
    stop = SETTLE + 4 * CYCLE
    for code in LANE_CODES:
        body = (spice.ROOT / "spice" / "rx_lane.sp").read_text() + (HERE / "lane_clocks.cir").read_text()
        body = body.replace("@CLOCKS@", bench.quadrature_clocks(vdd, FIRST_RISE))
        body = body.replace("@CODES@", lane_codes(code, vdd)).replace("@STOP@", f"{stop:.6e}")
        deck = spice.compose(body, corner, spice.BLOCKS, title="lane clocks")
        folder = WORK / f"lane_clocks_{corner}_{code}"
        spice.run(deck, folder, "lane_clocks")
        waves = spice.read_raw(folder / "lane_clocks.raw")
        for even, odd, name in (("xlane.ckdp", "xlane.ckdn", "data"), ("xlane.ckxp", "xlane.ckxn", "edge")):
            report(f"lane_code{code}_{name}_spacing_ps", spacing(waves, even, odd, vdd, SETTLE), 1e12)


# ------------------------------------------------------------------------------
# Code hold while ld stays high
# ------------------------------------------------------------------------------
def hold(corner):
    vdd = vdd_of(corner)
    half = vdd / 2
    before, after_code = 20, 100
    stop = 3.0e-9
    waves = run("pi_hold", corner, {
        "@CLOCKS@": bench.quadrature_clocks(vdd, FIRST_RISE),
        "@CODE@": bench.launched_code("c", [before, after_code], [0.0, 0.6e-9], vdd),
        "@STOP@": f"{stop:.6e}",
    }, ["phase_interp"])
    t = waves["time"]
    ci = rising(t, waves["v(ci)"], half)
    out = rising(t, waves["v(pi_p)"], half)

    def phase(edge):
        return (edge - ci[ci <= edge].max()) % CYCLE

    early = phase(after(out, 0.3e-9)[0])
    late = phase(out[-1])
    drift = (late - early + CYCLE / 2) % CYCLE - CYCLE / 2
    report("pi_hold_drift_ps", drift, 1e12)


# ------------------------------------------------------------------------------
# Operating point under lane conditions
# ------------------------------------------------------------------------------
def op(corner):
    vdd = vdd_of(corner)
    cases = [(code, ld) for code in (0, 31, 32, 64, 96, 127) for ld in (0, vdd)]
    clean = 0
    for code, ld in cases:
        body = (f"vpi vdd 0 {vdd}\n" + bench.quadrature_clocks(vdd, FIRST_RISE)
                + bench.static_code("c", code, 7, vdd)
                + f"vld ld 0 {ld}\nvpd pd 0 0\n"
                + "xpi ci cib cq cqb c0 c1 c2 c3 c4 c5 c6 ld outp outn pd vdd 0 phase_interp\n"
                + "xbuf outp outn sp sn dp dn vdd vdd 0 clk_buf\n.op\n")
        deck = spice.compose(body, corner, ["phase_interp", "clk_buf"], title="operating point")
        try:
            spice.run(deck, WORK / f"op_{corner}", "op")
            clean += 1
        except spice.SpiceError as error:
            print(f"op: code {code} ld {ld}: {error}", file=sys.stderr)
    report("pi_op_clean", clean, 1, 0)
    report("pi_op_cases", len(cases), 1, 0)


# ------------------------------------------------------------------------------
# Code-to-phase curve from the sweep
# ------------------------------------------------------------------------------
def sweep_phases(folder, vdd):
    """Codes of the whole plan in order and the sp phase that each word
    settles to, from the parts that pi_sweep.py ran side by side. The
    settling words of every part after the first repeat the code before
    them and are left out."""
    codes, phases = [], []
    for k, words in enumerate(pi_sweep.parts(pi_sweep.plan())):
        waves = spice.read_raw(folder / f"part{k}" / "pi_sweep.raw")
        t = waves["time"]
        ci = rising(t, waves["v(ci)"], vdd / 2)
        sp = rising(t, waves["v(sp)"], vdd / 2)
        _, falls, _ = pi_sweep.timing(words)
        ends = np.append(falls[1:], pi_sweep.stop_time(falls))
        for j, ((code, _), fall, end) in enumerate(zip(words, falls, ends)):
            if k and j < pi_sweep.SETTLE_WORDS:
                continue
            edges = sp[(sp > fall + 2 * CYCLE) & (sp <= end)]
            edge = edges[-1]
            codes.append(code)
            phases.append((edge - ci[ci <= edge].max()) % CYCLE)
    return codes, np.array(phases)


def curve(corner):
    folder = WORK / f"sweep_{corner}"
    codes, phases = sweep_phases(folder, vdd_of(corner))
    first = [codes.index(code) for code in range(128)]
    last = [len(codes) - 1 - codes[::-1].index(code) for code in range(128)]
    up = unwrap(phases[first])
    down = unwrap(phases[last])
    down -= np.round((down - up).mean() / CYCLE) * CYCLE
    rows = []
    for name, trace in (("up", up), ("down", down)):
        steps = np.append(np.diff(trace), trace[0] + CYCLE - trace[-1])
        dnl = steps / LSB - 1
        ideal = trace[0] + LSB * np.arange(128)
        inl = (trace - ideal) / LSB
        inl -= inl.mean()
        report(f"pi_{name}_dnl_min_lsb", dnl.min(), 1, 3)
        report(f"pi_{name}_dnl_max_lsb", dnl.max(), 1, 3)
        report(f"pi_{name}_inl_min_lsb", inl.min(), 1, 3)
        report(f"pi_{name}_inl_max_lsb", inl.max(), 1, 3)
        report(f"pi_{name}_step_min_ps", steps.min(), 1e12)
        report(f"pi_{name}_step_max_ps", steps.max(), 1e12)
        rows.append((trace, dnl, inl))
    report("pi_code0_phase_ps", up[0] % CYCLE, 1e12)
    report("pi_hysteresis_max_ps", np.abs(up - down).max(), 1e12)
    table = folder / "code_phase.csv"
    with open(table, "w") as out:
        out.write("code,phase_up_ps,phase_down_ps,dnl_up_lsb,inl_up_lsb\n")
        for code in range(128):
            out.write(f"{code},{up[code] * 1e12:.3f},{down[code] * 1e12:.3f},"
                      f"{rows[0][1][code]:.3f},{rows[0][2][code]:.3f}\n")
    plot(folder / "code_phase.png", corner, rows)
    print(f"curve: {table}", file=sys.stderr)


def unwrap(phases):
    return np.unwrap(phases / CYCLE * 2 * np.pi) / (2 * np.pi) * CYCLE


def plot(path, corner, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(128)
    fig, axes = plt.subplots(3, 1, figsize=(8, 8), sharex=True)
    axes[0].plot(codes, rows[0][0] * 1e12, label="up")
    axes[0].plot(codes, rows[1][0] * 1e12, "--", label="down")
    axes[0].set_ylabel("sp phase after ci (ps)")
    axes[0].legend()
    axes[1].step(codes, rows[0][1], where="post")
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(codes, rows[0][2])
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for ax in axes:
        ax.grid(True)
    fig.suptitle(f"phase_interp code to phase, {corner}")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


BENCHES = {"static": static, "buffer": buffer, "powerdown": powerdown, "hold": hold, "op": op,
           "lane": lane, "curve": curve}


def main(argv):
    if len(argv) < 2 or argv[1] not in spice.corners():
        print(__doc__, file=sys.stderr)
        return 2
    names = argv[2:] or [n for n in BENCHES if n not in ("lane", "curve")]
    for name in names:
        if name not in BENCHES:
            print(f"unknown bench {name}", file=sys.stderr)
            return 2
    failures = []
    try:
        for name in names:
            failures += BENCHES[name](argv[1]) or []
    except (spice.SpiceError, clocks.ClockError, IndexError) as error:
        print(f"clock_bench: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report("clock_bench_cpu_s", usage.ru_utime + usage.ru_stime, 1, 1)
    for failure in failures:
        print(f"clock_bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
