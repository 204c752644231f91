# ==============================================================================
# deser_tb.py -- deserialiser testbench: words, timing windows, reset levels
# ==============================================================================
"""Transistor-level testbench of the deserialiser.

    deser_tb.py check [corner ...]    words at nominal and extreme input timing
    deser_tb.py sweep [corner ...]    setup and hold window of each input class
    deser_tb.py pd [corner ...]       edge and error words hold while pd is high
    deser_tb.py reset [corner ...]    first word load after rst, both clkd phases
    deser_tb.py dc [corner ...]       node levels of the reset operating point
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from rajolo import spice  # noqa: E402

RUNS = ROOT / "build" / "work" / "deser"
VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}

T = 1e-9 / 6            # data clock period
T0 = 50e-12             # first rising edge of clkd (50 % point)
EDGE = 15e-12           # clock and data 0-100 % edge time
RST_FALL = T0 + 0.5 * T + 25e-12
CYCLES = 26             # clkd cycles driven
X_LAG = T / 4           # nominal lag of clkx behind clkd

WORD_BITS = [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] \
    + [f"err{i}" for i in range(8)]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def prbs7(count, seed):
    state = seed & 0x7F or 1
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def patterns():
    """One bit per cycle for each input stream, distinct for every stream."""
    seeds = {"d0": 0x01, "d1": 0x35, "e0": 0x5A, "e1": 0x13, "x0": 0x6C, "x1": 0x27}
    return {name: prbs7(CYCLES + 2, seed) for name, seed in seeds.items()}


def pwl(bits, times, vdd):
    """PWL text for a stream that takes bits[k] at times[k] (50 % points)."""
    half = EDGE / 2
    level = bits[0] * vdd
    points = [(0.0, level)]
    for bit, t in zip(bits[1:], times[1:]):
        new = bit * vdd
        if new != level:
            points += [(t - half, level), (t + half, new)]
            level = new
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def clock(name, node, vdd, delay, invert=False):
    """Pulse source through 20 ohm; delay is the time of the first 50 % rise."""
    low, high = (vdd, 0) if invert else (0, vdd)
    start = delay - EDGE / 2
    while start < 0:
        start += T
    width = T / 2 - EDGE
    return (f"v{name} {name}_src 0 pulse({low} {high} {start * 1e12:.3f}p "
            f"{EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p {width * 1e12:.3f}p {T * 1e12:.4f}p)\n"
            f"r{name} {name}_src {node} 20\n")


def stimulus(corner, tau_d=37e-12, tau_x=37e-12, x_shift=0.0, pd_rise=None, bits=None,
              rst_fall=RST_FALL):
    """Bench body: supplies, clocks, reset, streams and loads.

    tau_d: change of d0/e0 after clkd rising, of d1/e1 after clkdb rising.
    tau_x: change of x0 after clkx rising, of x1 after clkxb rising.
    x_shift: extra lag of the edge clock beyond a quarter period.
    """
    vdd = VDD[corner]
    bits = bits or patterns()
    lag = X_LAG + x_shift
    rise = [T0 + k * T for k in range(CYCLES + 2)]
    starts = {
        "d0": [t + tau_d for t in rise], "e0": [t + tau_d for t in rise],
        "d1": [t + T / 2 + tau_d for t in rise], "e1": [t + T / 2 + tau_d for t in rise],
        "x0": [t + lag + tau_x for t in rise], "x1": [t + lag + T / 2 + tau_x for t in rise],
    }
    text = [f"vds vdd 0 {vdd}"]
    text.append(clock("ckd", "clkd", vdd, T0))
    text.append(clock("ckdb", "clkdb", vdd, T0, invert=True))
    text.append(clock("ckx", "clkx", vdd, T0 + lag))
    text.append(clock("ckxb", "clkxb", vdd, T0 + lag, invert=True))
    fall = rst_fall
    text.append(f"vrst rst 0 pwl(0 {vdd} {(fall - EDGE / 2) * 1e12:.3f}p {vdd} "
                f"{(fall + EDGE / 2) * 1e12:.3f}p 0)")
    if pd_rise is None:
        text.append("vpd pd 0 0")
    else:
        text.append(f"vpd pd 0 pwl(0 0 {(pd_rise - EDGE / 2) * 1e12:.3f}p 0 "
                    f"{(pd_rise + EDGE / 2) * 1e12:.3f}p {vdd})")
    for name, times in starts.items():
        text.append(f"v{name} {name} 0 pwl({pwl(bits[name], times, vdd)})")
    ports = " ".join(WORD_BITS[0:8]) + "\n+ " + " ".join(WORD_BITS[8:16]) \
        + "\n+ " + " ".join(WORD_BITS[16:24])
    text.append(f"xdut d0 d1 e0 e1 x0 x1 clkd clkdb clkx clkxb\n+ {ports}\n"
                "+ clk_word clk_logic rst pd vdd 0 deser")
    for name in WORD_BITS + ["clk_word"]:
        text.append(f"cl_{name} {name} 0 1f")
    text.append("cl_clk_logic clk_logic 0 4f")
    return "\n".join(text) + "\n", starts, bits


def transient(stop, raw):
    saved = " ".join(f"v({n})" for n in WORD_BITS + ["clk_word", "clk_logic", "clkd"])
    clocks = "v(ckd_src) v(ckdb_src) i(vckd) i(vckdb)"
    return (f".tran 1p {stop * 1e12:.1f}p\n"
            ".control\nrun\n"
            f"write {raw} {saved} {clocks} i(vds)\n"
            ".endc\n")


# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------
def crossings(t, v, level, direction):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        rising = above[i + 1]
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        frac = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def expected_words(wave, bits, vdd, first=1):
    """Each judged word as (clk_word fall, next fall, expected bit by output).

    The word loaded at a falling edge of clk_word holds the four cycles that
    precede the last rising edge of clkd before it.
    """
    t = wave["time"]
    half = vdd / 2
    falls = crossings(t, wave["v(clk_word)"], half, "fall")
    clkd = crossings(t, wave["v(clkd)"], half, "rise")
    for n, tf in enumerate(falls):
        c = int(np.searchsorted(clkd, tf)) - 1
        if n < first or c < 4 or tf + T * 2 > t[-1]:
            continue
        want = {}
        for k in range(4):
            cyc = c - 4 + k
            want.update({f"data{2 * k}": bits["d0"][cyc], f"data{2 * k + 1}": bits["d1"][cyc],
                         f"err{2 * k}": bits["e0"][cyc], f"err{2 * k + 1}": bits["e1"][cyc],
                         f"edge{2 * k}": bits["x0"][cyc], f"edge{2 * k + 1}": bits["x1"][cyc]})
        nxt = falls[n + 1] if n + 1 < len(falls) else t[-1]
        yield tf, nxt, want


def check_words(wave, bits, vdd, first=1):
    """Compare every word after the first with the streams."""
    t = wave["time"]
    half = vdd / 2
    errors, words, delays = 0, 0, []
    for tf, nxt, want in expected_words(wave, bits, vdd, first):
        words += 1
        for name, bit in want.items():
            got = int(np.interp(tf + 2 * T, t, wave[f"v({name})"]) > half)
            errors += got != bit
        for name in WORD_BITS:
            for tx in crossings(t, wave[f"v({name})"], half, "both"):
                if tf - T / 2 < tx < nxt - T / 2:
                    delays.append(tx - tf)
    late = max(delays) if delays else 0.0
    early = min(delays) if delays else 0.0
    return errors, words, early, late


def check_clocks(wave, vdd):
    """Delay of clk_logic edges after clk_word rising, and levels in reset."""
    t = wave["time"]
    half = vdd / 2
    word_rise = crossings(t, wave["v(clk_word)"], half, "rise")
    logic = np.sort(np.concatenate([crossings(t, wave["v(clk_logic)"], half, "rise"),
                                    crossings(t, wave["v(clk_logic)"], half, "fall")]))
    lags = []
    for tx in logic:
        before = word_rise[word_rise <= tx]
        lags.append(tx - before[-1] if len(before) else np.inf)
    in_reset = t < RST_FALL
    high = max(wave["v(clk_word)"][in_reset].max(), wave["v(clk_logic)"][in_reset].max())
    first_rise = word_rise[0] if len(word_rise) else np.inf
    return {"logic_lag_max": max(lags), "logic_lag_min": min(lags),
            "logic_edges": len(logic), "word_edges": len(word_rise),
            "reset_high": high, "first_word_rise": first_rise}


def power(wave, vdd):
    """Supply power over whole words, and the clkd/clkdb pin capacitance
    from the charge each source gives on its rising edges."""
    t = wave["time"]
    falls = crossings(t, wave["v(clk_word)"], vdd / 2, "fall")
    a, b = falls[1], falls[-1]
    mask = (t >= a) & (t <= b)
    supply = -np.trapezoid(wave["i(vds)"][mask], t[mask]) / (b - a) * vdd
    caps = []
    for name in ("ckd", "ckdb"):
        current = -wave[f"i(v{name})"]
        for edge in crossings(t, wave[f"v({name}_src)"], vdd / 2, "rise"):
            if a < edge < b:
                m = (t > edge - T / 4) & (t < edge + T / 4)
                caps.append(np.trapezoid(current[m], t[m]) / vdd)
    return supply, float(np.mean(caps))


def simulate(corner, name, stop=None, **kw):
    body, starts, bits = stimulus(corner, **kw)
    stop = stop or T0 + (CYCLES - 1) * T
    folder = RUNS / corner
    raw = f"{name}.raw"
    deck = spice.compose(body + transient(stop, raw), corner, ["deser"], title=f"deser {name}")
    spice.run(deck, folder, name)
    return spice.read_raw(folder / raw), bits


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
CASES = {
    # name: (tau_d, tau_x, x_shift)
    "nominal": (37e-12, 37e-12, 0.0),
    "d_fast": (30e-12, 30e-12, 0.0),
    "d_slow": (45e-12, 45e-12, 0.0),
    "x_early": (37e-12, 30e-12, -27e-12),
    "x_late": (37e-12, 45e-12, 27e-12),
}


def cmd_check(corners):
    print(f"{'corner':6} {'case':8} {'words':>5} {'errors':>6} {'upd_min_ps':>10} "
          f"{'upd_max_ps':>10} {'logic_lag_ps':>12} {'power_uW':>9} {'clk_pin_fF':>8}")
    for corner in corners:
        vdd = VDD[corner]
        for case, (tau_d, tau_x, shift) in CASES.items():
            wave, bits = simulate(corner, f"check_{case}", tau_d=tau_d, tau_x=tau_x,
                                  x_shift=shift)
            errors, words, early, late = check_words(wave, bits, vdd)
            clocks = check_clocks(wave, vdd)
            pw, cin = power(wave, vdd)
            print(f"{corner:6} {case:8} {words:5d} {errors:6d} {early * 1e12:10.1f} "
                  f"{late * 1e12:10.1f} {clocks['logic_lag_max'] * 1e12:12.1f} {pw * 1e6:9.1f} "
                  f"{cin * 1e15:8.2f}")
            if case == "nominal":
                print(f"       reset: clk_word/clk_logic max {clocks['reset_high']:.3f} V, "
                      f"first clk_word rise {(clocks['first_word_rise'] - RST_FALL) * 1e12:.1f} ps "
                      f"after rst fall")
            sys.stdout.flush()


def cmd_sweep(corners, step=10e-12):
    """Shift the change time of every stream together and record failures.

    A class fails at an offset when any of its word bits is wrong; the window
    is the span of offsets that pass, for d0/e0, d1/e1, x0 and x1.
    """
    classes = {"even d/e": ("data0", "data2", "data4", "data6", "err0", "err2", "err4", "err6"),
               "odd d/e": ("data1", "data3", "data5", "data7", "err1", "err3", "err5", "err7"),
               "x0": ("edge0", "edge2", "edge4", "edge6"),
               "x1": ("edge1", "edge3", "edge5", "edge7")}
    offsets = np.arange(-80e-12, 150e-12 + 1e-15, step)
    for corner in corners:
        vdd = VDD[corner]
        table = {c: [] for c in classes}
        for tau in offsets:
            wave, bits = simulate(corner, f"sweep_{tau * 1e12:+.0f}", stop=T0 + 21.2 * T,
                                  tau_d=tau, tau_x=tau)
            bad = failing_bits(wave, bits, vdd)
            for c, names in classes.items():
                table[c].append(not any(n in bad for n in names))
            print(f"{corner} offset {tau * 1e12:+6.1f} ps: failing {sorted(bad) or 'none'}")
            sys.stdout.flush()
        for c in classes:
            ok = [o for o, good in zip(offsets, table[c]) if good]
            lo, hi = (min(ok), max(ok)) if ok else (np.nan, np.nan)
            print(f"{corner} {c:9} passes {lo * 1e12:+.0f} to {hi * 1e12:+.0f} ps "
                  f"(step {step * 1e12:.0f} ps)")


def failing_bits(wave, bits, vdd):
    t = wave["time"]
    bad = set()
    for tf, _, want in expected_words(wave, bits, vdd):
        for name, bit in want.items():
            if int(np.interp(tf + 2 * T, t, wave[f"v({name})"]) > vdd / 2) != bit:
                bad.add(name)
    return bad


def cmd_pd(corners):
    pd_rise = T0 + 12 * T + 100e-12
    for corner in corners:
        vdd = VDD[corner]
        wave, bits = simulate(corner, "pd", pd_rise=pd_rise)
        t = wave["time"]
        falls = crossings(t, wave["v(clk_word)"], vdd / 2, "fall")
        settle = pd_rise + T
        moved = [n for n in WORD_BITS[8:]
                 if len(crossings(t[t > settle], wave[f"v({n})"][t > settle], vdd / 2, "both"))]
        data_moves = sum(len(crossings(t[t > settle], wave[f"v({n})"][t > settle], vdd / 2, "both"))
                         for n in WORD_BITS[:8])
        print(f"{corner}: pd rises at {pd_rise * 1e12:.0f} ps, {len(falls)} word clocks, "
              f"edge/err bits that moved after it: {moved or 'none'}, data transitions after it: "
              f"{data_moves}")


def cmd_reset(corners):
    """First word load after reset, with rst falling in either clkd phase."""
    for corner in corners:
        vdd = VDD[corner]
        for phase, fall in (("clkd low", T0 + 1.5 * T + 30e-12), ("clkd high", T0 + T + 30e-12)):
            wave, _ = simulate(corner, "reset", stop=T0 + 8 * T, rst_fall=fall)
            t = wave["time"]
            clkd_fall = crossings(t, wave["v(clkd)"], vdd / 2, "fall")
            first_fall = clkd_fall[clkd_fall > fall][0]
            word_rise = crossings(t, wave["v(clk_word)"], vdd / 2, "rise")
            word_fall = crossings(t, wave["v(clk_word)"], vdd / 2, "fall")
            logic = crossings(t, wave["v(clk_logic)"], vdd / 2, "rise")
            print(f"{corner} rst falls with {phase}: clk_word rises "
                  f"{(word_rise[0] - fall) * 1e12:.1f} ps after rst, first word load "
                  f"{(word_fall[0] - first_fall) * 1e12:.1f} ps after the first clkd fall, "
                  f"clk_logic rises {(logic[0] - word_rise[0]) * 1e12:.1f} ps after clk_word")


def cmd_dc(corners):
    """Operating point with rst high, clkd low and clkd high."""
    for corner in corners:
        vdd = VDD[corner]
        for level in (0, 1):
            body = [f"vds vdd 0 {vdd}", f"vrst rst 0 {vdd}", "vpd pd 0 0"]
            body += [f"vckd clkd 0 {vdd * level}", f"vckdb clkdb 0 {vdd * (1 - level)}",
                     f"vckx clkx 0 {vdd * level}", f"vckxb clkxb 0 {vdd * (1 - level)}"]
            values = patterns()
            body += [f"v{n} {n} 0 {values[n][0] * vdd}" for n in ("d0", "d1", "e0", "e1", "x0", "x1")]
            ports = " ".join(WORD_BITS)
            body.append(f"xdut d0 d1 e0 e1 x0 x1 clkd clkdb clkx clkxb {ports} "
                        "clk_word clk_logic rst pd vdd 0 deser")
            name = f"dc_clk{level}"
            body.append(".tran 1p 2p\n.control\nrun\nwrite dc.raw\n.endc")
            deck = spice.compose("\n".join(body), corner, ["deser"], title=f"deser {name}")
            folder = RUNS / corner
            spice.run(deck, folder, name)
            wave = spice.read_raw(folder / "dc.raw")
            nodes = {k: v[0] for k, v in wave.items() if k.startswith("v(")}
            mid = {k: v for k, v in nodes.items() if 0.1 * vdd < v < 0.9 * vdd}
            print(f"{corner} clkd={level}: {len(nodes)} nodes, "
                  f"{len(mid)} between 10 % and 90 % of vdd: "
                  + ", ".join(f"{k}={v:.3f}" for k, v in sorted(mid.items())))


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=["check", "sweep", "pd", "reset", "dc"])
    parser.add_argument("corners", nargs="*")
    args = parser.parse_args()
    default = {"check": ["tt", "ss", "ff"], "sweep": ["ss", "ff"],
               "pd": ["tt", "ss", "ff"], "reset": ["tt", "ss", "ff"], "dc": ["tt", "ss", "ff"]}
    corners = args.corners or default[args.command]
    commands = {"check": cmd_check, "sweep": cmd_sweep, "pd": cmd_pd, "reset": cmd_reset,
                "dc": cmd_dc}
    commands[args.command](corners)


if __name__ == "__main__":
    main()
