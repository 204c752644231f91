#!/usr/bin/env python3
# ==============================================================================
# clock_bench.py -- unit benches of phase_interp and clk_buf
# ==============================================================================
"""Unit benches of the clock path.

Usage: clock_bench.py CORNER [static|buffer|powerdown|hold|op|curve ...]

With no bench named, all but curve run. curve reads the waveforms that
benches/pi_sweep.py left for the corner and writes the code-to-phase table
and plot next to them. Runs go to build/work/clock/<bench>_<corner>.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent))

from rajolo import bench, spice  # noqa: E402
import pi_sweep  # noqa: E402

WORK = spice.ROOT / "build" / "work" / "clock"
CYCLE = bench.CYCLE
LSB = CYCLE / 128
FIRST_RISE = 20e-12
SETTLE = 1.0e-9
HELD_CODES = (0, 64)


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


rising = pi_sweep.rising_crossings


def falling(time, voltage, threshold):
    return rising(time, -np.asarray(voltage), -threshold)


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
# Held code: delay, skew, duty, edges and power with the lane loads
# ------------------------------------------------------------------------------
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
        pn_f = after(falling(t, waves["v(pi_n)"], half), pp_r - CYCLE / 4)[0]
        pn_r = after(rising(t, waves["v(pi_n)"], half), pp_f - CYCLE / 4)[0]
        sp_r = after(rising(t, waves["v(sp)"], half), pp_r)[0]
        sp_f = after(falling(t, waves["v(sp)"], half), sp_r)[0]
        sp_r2 = after(rising(t, waves["v(sp)"], half), sp_f)[0]
        sn_f = after(falling(t, waves["v(sn)"], half), sp_r - CYCLE / 4)[0]
        sn_r = after(rising(t, waves["v(sn)"], half), sp_f - CYCLE / 4)[0]
        tag = f"pi_code{code}"
        report(f"{tag}_delay_ci_sp_ps", sp_r - ci, 1e12)
        report(f"{tag}_delay_ci_pi_ps", pp_r - ci, 1e12)
        report(f"{tag}_pi_skew_ps", max(abs(pp_r - pn_f), abs(pp_f - pn_r)), 1e12)
        report(f"{tag}_pi_duty_pct", (pp_f - pp_r) / (pp_r2 - pp_r), 100, 2)
        report(f"{tag}_sp_skew_ps", max(abs(sp_r - sn_f), abs(sp_f - sn_r)), 1e12)
        report(f"{tag}_sp_duty_pct", (sp_f - sp_r) / (sp_r2 - sp_r), 100, 2)
        report(f"{tag}_buf_delay_rise_ps", sp_r - pp_r, 1e12)
        report(f"{tag}_buf_delay_fall_ps", sp_f - pp_f, 1e12)
        report(f"{tag}_sp_rise_ps", edge_time(t, waves["v(sp)"], 0.2 * vdd, 0.8 * vdd, ci), 1e12)
        report(f"{tag}_sp_fall_ps", edge_time(t, waves["v(sp)"], 0.2 * vdd, 0.8 * vdd, ci, False), 1e12)
        window = (SETTLE, SETTLE + 2 * CYCLE)
        report(f"{tag}_power_pi_mw", average_power(waves, "i(vpi)", vdd, *window), 1e3, 4)
        report(f"{tag}_power_buf_mw", average_power(waves, "i(vbuf)", vdd, *window), 1e3, 4)


# ------------------------------------------------------------------------------
# Clock buffer alone
# ------------------------------------------------------------------------------
def buffer(corner):
    vdd = vdd_of(corner)
    half = vdd / 2
    ramp = bench.EDGE
    start = 50e-12
    width = CYCLE / 2 - ramp
    drive = (f"vinp inp 0 pulse(0 {vdd} {start:.4e} {ramp:.4e} {ramp:.4e} {width:.4e} {CYCLE:.6e})\n"
             f"vinn inn 0 pulse({vdd} 0 {start:.4e} {ramp:.4e} {ramp:.4e} {width:.4e} {CYCLE:.6e})\n")
    stop = start + 4 * CYCLE
    waves = run("clk_buf", corner, {"@DRIVE@": drive, "@STOP@": f"{stop:.6e}"}, ["clk_buf"])
    t = waves["time"]
    t0 = start + 2 * CYCLE - 1e-12
    in_r = after(rising(t, waves["v(inp)"], half), t0)[0]
    in_f = after(falling(t, waves["v(inp)"], half), in_r)[0]
    sp_r = after(rising(t, waves["v(sp)"], half), in_r)[0]
    sp_f = after(falling(t, waves["v(sp)"], half), in_f)[0]
    sn_f = after(falling(t, waves["v(sn)"], half), in_r)[0]
    sn_r = after(rising(t, waves["v(sn)"], half), in_f)[0]
    dp_r = after(rising(t, waves["v(dp)"], half), in_r)[0]
    report("buf_delay_rise_ps", sp_r - in_r, 1e12)
    report("buf_delay_fall_ps", sp_f - in_f, 1e12)
    report("buf_delay_dp_ps", dp_r - in_r, 1e12)
    report("buf_sp_skew_ps", max(abs(sp_r - sn_f), abs(sp_f - sn_r)), 1e12)
    for name in ("sp", "sn", "dp"):
        report(f"buf_{name}_rise_ps", edge_time(t, waves[f"v({name})"], 0.2 * vdd, 0.8 * vdd, t0), 1e12)
        report(f"buf_{name}_fall_ps", edge_time(t, waves[f"v({name})"], 0.2 * vdd, 0.8 * vdd, t0, False), 1e12)
    report("buf_power_mw", average_power(waves, "i(vbuf)", vdd, t0, t0 + 2 * CYCLE), 1e3, 4)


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
                + "xbuf outp outn sp sn dp dn vdd 0 clk_buf\n.op\n")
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
def curve(corner):
    folder = WORK / f"sweep_{corner}"
    waves = spice.read_raw(folder / "pi_sweep.raw")
    vdd = vdd_of(corner)
    t = waves["time"]
    ci = rising(t, waves["v(ci)"], vdd / 2)
    sp = rising(t, waves["v(sp)"], vdd / 2)
    phases = []
    for k in range(len(pi_sweep.SWEEP)):
        ld_fall = pi_sweep.LD_FIRST_RISE + k * pi_sweep.LD_PERIOD + pi_sweep.LD_PERIOD / 2
        edges = sp[(sp > ld_fall + 0.5 * CYCLE) & (sp <= ld_fall + 0.5 * CYCLE + pi_sweep.LD_PERIOD)]
        edge = edges[-1]
        phases.append((edge - ci[ci <= edge].max()) % CYCLE)
    phases = np.array(phases)
    up = unwrap(phases[:128])
    down = unwrap(phases[-128:][::-1])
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
           "curve": curve}


def main(argv):
    if len(argv) < 2 or argv[1] not in spice.corners():
        print(__doc__, file=sys.stderr)
        return 2
    names = argv[2:] or [n for n in BENCHES if n != "curve"]
    for name in names:
        if name not in BENCHES:
            print(f"unknown bench {name}", file=sys.stderr)
            return 2
    try:
        for name in names:
            BENCHES[name](argv[1])
    except spice.SpiceError as error:
        print(f"clock_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
