# ==============================================================================
# channel.py -- coupled stripline channel model and its benches
# ==============================================================================
"""Differential board trace for the lane testbench.

The trace is an edge-coupled stripline pair described by its per-unit-length
RLGC values. Conductor loss uses the causal skin impedance
r_dc * sqrt(1 + j f / f_skin), which rises as sqrt(f) above f_skin. Dielectric
loss uses the wideband Debye permittivity of Djordjevic, Biljic,
Likar-Smiljanic and Sarkar ("Wideband frequency-domain characterization of
FR-4 and time-domain causality", IEEE Trans. EMC, 2001), whose loss tangent
is nearly flat, so G rises with f.

The netlist in spice/channel.sp is a short lumped ladder followed by ideal
lines that carry the bulk delay. The ladder keeps the external L and C of only
a few picoseconds of trace and puts the loss and the dispersion of the whole
trace into R-L blocks in series and R-C branches in shunt, scaled alike so
that its differential impedance stays at Zodd. Because the lossless lines
cannot carry loss, the ladder is fitted to the propagation of the physical
trace with their delay taken out.

The fit is made for the differential mode. The common mode shares the same
loss terms, so its loss is about 0.8 dB too high at 6 GHz, which is harmless
in a bench that only launches differential data.
"""

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from rajolo import spice

NETLIST = spice.ROOT / "spice" / "channel.sp"
GENERATOR = "scripts/channel_gen.py"
PORTS = ("inp", "inn", "outp", "outn")


class ChannelError(RuntimeError):
    """A channel netlist that is missing or cannot be trusted."""


# ------------------------------------------------------------------------------
# Trace, per unit length (0.10 mm traces, 17.5 um copper, edge-coupled)
# ------------------------------------------------------------------------------
# Capacitances hold at f_ref and scale with the complex permittivity. The
# internal impedance is not coupled between the traces, because the mutual
# resistance in the planes is small next to r_dc.
TRACE = {
    #  name         value       unit        meaning
    "l_self":     (367.0e-9,  "H/m",      "external inductance of one trace"),
    "l_mutual":   (33.4e-9,   "H/m",      "mutual inductance of the pair"),
    "c_ground":   (111.0e-12, "F/m",      "capacitance of one trace to the planes"),
    "c_mutual":   (11.1e-12,  "F/m",      "capacitance between the traces"),
    "r_dc":       (9.83,      "ohm/m",    "DC resistance of one trace"),
    "r_skin":     (50.0,      "ohm/m",    "sqrt(f) resistance at 1 GHz, with return path"),
    "dk":         (4.0,       "-",        "relative permittivity at f_ref"),
    "df":         (0.020,     "-",        "loss tangent at f_ref"),
    "f_ref":      (1.0e9,     "Hz",       "reference frequency of C, dk and df"),
    "w_low":      (1.0e4,     "rad/s",    "lower edge of the Debye relaxation band"),
    "w_high":     (1.0e12,    "rad/s",    "upper edge of the Debye relaxation band"),
    "length":     (0.460,     "m",        "trace length"),
}

# ------------------------------------------------------------------------------
# Set-up for the loss figure (both ends, per side)
# ------------------------------------------------------------------------------
SETUP = {
    "c_pad":      (150e-15,   "F",        "pad and ESD capacitance"),
    "r_term":     (50.0,      "ohm",      "termination to ground"),
}

# ------------------------------------------------------------------------------
# Lumped ladder
# ------------------------------------------------------------------------------
LADDER = {
    "sections":   (12,        "-",        "pi sections"),
    "poles":      (7,         "-",        "R-L blocks and R-C branches per leg"),
    "f_pole_lo":  (10e6,      "Hz",       "lowest block corner"),
    "f_pole_hi":  (50e9,      "Hz",       "highest block corner"),
    "delay":      (10e-12,    "s",        "lossless delay kept in the ladder"),
    "f_fit_lo":   (1e6,       "Hz",       "fit band start"),
    "f_fit_hi":   (25e9,      "Hz",       "fit band end"),
    "passes":     (3,         "-",        "fit passes for the line delay"),
}

UI = 1 / 12e9
EDGE = 20e-12


def trace(name):
    return TRACE[name][0]


def setup(name):
    return SETUP[name][0]


def impedances():
    """Lossless odd- and even-mode impedances at f_ref, ohm."""
    z_odd = math.sqrt((trace("l_self") - trace("l_mutual"))
                      / (trace("c_ground") + 2 * trace("c_mutual")))
    z_even = math.sqrt((trace("l_self") + trace("l_mutual")) / trace("c_ground"))
    return z_odd, z_even


def velocity():
    """Odd-mode phase velocity at f_ref, m/s, without skin inductance."""
    return 1 / math.sqrt((trace("l_self") - trace("l_mutual"))
                         * (trace("c_ground") + 2 * trace("c_mutual")))


# ------------------------------------------------------------------------------
# Physical per-unit-length model
# ------------------------------------------------------------------------------
def _debye_log(w):
    return np.log10((trace("w_high") + 1j * w) / (trace("w_low") + 1j * w))


@functools.lru_cache(maxsize=1)
def _debye_terms():
    # Solve eps_inf and delta_eps so that eps(f_ref) = dk * (1 - j df).
    at_ref = _debye_log(2 * math.pi * trace("f_ref"))
    target = trace("dk") * (1 - 1j * trace("df"))
    delta = target.imag / at_ref.imag
    return target.real - delta * at_ref.real, delta


def permittivity(f):
    """Complex relative permittivity."""
    eps_inf, delta = _debye_terms()
    return eps_inf + delta * _debye_log(2 * np.pi * np.asarray(f, float))


def f_skin():
    """Corner above which the conductor resistance rises as sqrt(f), Hz."""
    return trace("r_dc") ** 2 * 1e9 / (2 * trace("r_skin") ** 2)


def skin_impedance(f):
    """Internal impedance of one trace, ohm/m."""
    return trace("r_dc") * np.sqrt(1 + 1j * np.asarray(f, float) / f_skin())


def rlgc(f, mode="odd"):
    """Series impedance and shunt admittance per metre of one leg in a mode."""
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    scale = permittivity(f) / trace("dk")
    if mode == "odd":
        inductance = trace("l_self") - trace("l_mutual")
        capacitance = trace("c_ground") + 2 * trace("c_mutual")
    elif mode == "even":
        inductance = trace("l_self") + trace("l_mutual")
        capacitance = trace("c_ground")
    else:
        raise ValueError(f"no mode named {mode}")
    return skin_impedance(f) + 1j * w * inductance, 1j * w * capacitance * scale


def propagation(f, mode="odd"):
    """Propagation constant (1/m) and characteristic impedance (ohm)."""
    z, y = rlgc(f, mode)
    return np.sqrt(z * y), np.sqrt(z / y)


# ------------------------------------------------------------------------------
# Two-port algebra, odd-mode half circuit
# ------------------------------------------------------------------------------
def _series(z):
    one = np.ones_like(z)
    return one, z, 0 * z, one


def _shunt(y):
    one = np.ones_like(y)
    return one, 0 * y, y, one


def _chain(*parts):
    a, b, c, d = parts[0]
    for a2, b2, c2, d2 in parts[1:]:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    return a, b, c, d


def _line(gamma, z0, length):
    gl = gamma * length
    return np.cosh(gl), z0 * np.sinh(gl), np.sinh(gl) / z0, np.cosh(gl)


def _ideal_line(f, delay, z0):
    theta = 2 * np.pi * f * delay
    return np.cos(theta) + 0j, 1j * z0 * np.sin(theta), 1j * np.sin(theta) / z0, np.cos(theta) + 0j


def terminated_sdd21(f, middle):
    """Sdd21 of a half-circuit two-port between the pads and 50 ohm loads."""
    f = np.asarray(f, float)
    pad = _shunt(2j * np.pi * f * setup("c_pad") + 0j)
    a, b, c, d = _chain(pad, middle, pad)
    r = setup("r_term")
    return 2 * r / (a * r + b + c * r * r + d * r)


def sdd21(f):
    """Differential S21 of the physical trace with pads and terminations."""
    f = np.asarray(f, float)
    gamma, z0 = propagation(f, "odd")
    return terminated_sdd21(f, _line(gamma, z0, trace("length")))


def group_delay(f, response):
    """Group delay of a sampled response, s."""
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * np.asarray(f, float))


# ------------------------------------------------------------------------------
# Ladder fit
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Ladder:
    """Lumped pi ladder plus ideal delay lines, differential-mode values."""

    sections: int
    poles: tuple            # block corners, rad/s
    weights: tuple          # excess propagation per block, Np at high f
    lumped_delay: float     # s
    line_delay: float       # s
    r_series: float         # DC resistance of one leg, ohm

    def excess(self, s):
        return sum(c * s / (s + p) for c, p in zip(self.weights, self.poles))

    def section(self, f):
        """Series impedance and shunt admittance of one section, odd mode."""
        s = 2j * np.pi * np.asarray(f, float)
        z_odd, _ = impedances()
        x = s * self.lumped_delay + self.excess(s)
        n = self.sections
        return z_odd * x / n + self.r_series / n, x / (z_odd * n)

    def abcd(self, f):
        f = np.asarray(f, float)
        z, y = self.section(f)
        cell = _chain(_shunt(y / 2), _series(z), _shunt(y / 2))
        chain = cell
        for _ in range(self.sections - 1):
            chain = _chain(chain, cell)
        z_odd, _ = impedances()
        return _chain(chain, _ideal_line(f, self.line_delay, z_odd))

    def sdd21(self, f):
        return terminated_sdd21(f, self.abcd(f))

    def elements(self):
        """Element values of one full section, per leg unless noted."""
        n = self.sections
        z_odd, z_even = impedances()
        l_odd = z_odd * self.lumped_delay / n
        l_even = z_even * self.lumped_delay / n
        c_odd = self.lumped_delay / (z_odd * n)
        c_even = self.lumped_delay / (z_even * n)
        blocks = []
        branches = []
        for c, p in zip(self.weights, self.poles):
            if c <= 0:
                continue
            r = z_odd * c / n
            blocks.append((r, r / p))
            branches.append((z_odd * n / c, c / (z_odd * n * p)))
        return {
            "l_self": (l_odd + l_even) / 2,
            "k": (l_even - l_odd) / (l_even + l_odd),
            "r_series": self.r_series / n,
            "blocks": blocks,
            "c_ground": c_even,
            "c_mutual": (c_odd - c_even) / 2,
            "branches": branches,
        }

    def line_impedances(self):
        """Leg and cross impedances of the three ideal lines, ohm."""
        z_odd, z_even = impedances()
        return z_even, 2 / (1 / z_odd - 1 / z_even)


def _fit_excess(target, s, poles):
    # Linear least squares on propagation (Np and rad alike), with a mild
    # de-weighting below 100 MHz where the trace is electrically short.
    columns = [s, -s] + [s / (s + p) for p in poles]
    matrix = np.array(columns).T
    weight = 1 / np.sqrt(1 + 1e8 / np.abs(s / (2 * np.pi)))
    matrix = matrix * weight[:, None]
    rhs = target * weight
    solution, _ = nnls(np.vstack([matrix.real, matrix.imag]),
                       np.concatenate([rhs.real, rhs.imag]))
    return solution[0] - solution[1], solution[2:]


@functools.lru_cache(maxsize=1)
def fit_ladder():
    """Fit the ladder to the physical trace (deterministic)."""
    n = LADDER["sections"][0]
    delay = LADDER["delay"][0]
    poles = 2 * np.pi * np.logspace(math.log10(LADDER["f_pole_lo"][0]),
                                    math.log10(LADDER["f_pole_hi"][0]),
                                    LADDER["poles"][0])
    f = np.logspace(math.log10(LADDER["f_fit_lo"][0]), math.log10(LADDER["f_fit_hi"][0]), 300)
    s = 2j * np.pi * f
    z_odd, _ = impedances()
    gamma, _ = propagation(f, "odd")
    total = gamma * trace("length")
    r_series = trace("r_dc") * trace("length")

    # Start the line delay a little short of the high-frequency phase delay.
    line_delay = total[-1].imag / (2 * np.pi * f[-1]) - delay - 30e-12
    half_r = r_series / (2 * z_odd)
    for _ in range(LADDER["passes"][0]):
        # Bloch propagation of a pi section is 2 asinh(x / 2) for x^2 = Z Y,
        # so the fit target is predistorted for the lumped sections, and the
        # DC resistance (series only) is taken out of Z Y exactly.
        zy = (2 * n * np.sinh((total - s * line_delay) / (2 * n))) ** 2
        x = -half_r + np.sqrt(half_r ** 2 + zy)
        slope, weights = _fit_excess(x, s, poles)
        line_delay += slope - delay
    return Ladder(n, tuple(poles), tuple(weights), delay, line_delay, r_series)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
def pulse_spectrum(f, width=UI, edge=EDGE, centre=0.0):
    """Spectrum of a unit trapezoid pulse (50 % width, linear edges)."""
    f = np.asarray(f, float)
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(step_f, response, amplitude=1.0, width=UI, edge=EDGE,
                   centre=0.0, step_t=1e-12):
    """Pulse response from a response sampled at k * step_f, k = 1, 2, ...

    The DC sample is taken as the magnitude of the first sample. Returns the
    time axis and the output for a pulse of the given launched amplitude.
    """
    response = np.asarray(response)
    points = int(round(1 / (step_f * step_t)))
    spectrum = np.zeros(points // 2 + 1, complex)
    count = min(len(response), len(spectrum) - 1)
    f = step_f * np.arange(count + 1)
    spectrum[0] = abs(response[0])
    spectrum[1:count + 1] = response[:count]
    spectrum[:count + 1] *= pulse_spectrum(f, width, edge, centre)
    y = np.fft.irfft(spectrum, points) * points * step_f * amplitude
    return np.arange(points) * step_t, y


def peak_time(t, y):
    """Time of the maximum, refined by a parabola through three samples."""
    i = int(np.clip(np.argmax(y), 1, len(y) - 2))
    left, mid, right = y[i - 1], y[i], y[i + 1]
    bend = left - 2 * mid + right
    offset = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return t[i] + offset * (t[i + 1] - t[i])


def cursors(t, y, count=5, spacing=UI):
    """Peak time and samples at the peak and at whole UIs after it."""
    start = peak_time(t, y)
    return start, np.interp(start + spacing * np.arange(count + 1), t, y)


def compare_pulses(t, reference, other):
    """Peak ratio - 1, peak time difference (s) and RMS error / peak."""
    peak = reference.max()
    rms = math.sqrt(float(np.mean((other - reference) ** 2)))
    return other.max() / peak - 1, peak_time(t, other) - peak_time(t, reference), rms / peak


# ------------------------------------------------------------------------------
# Netlist loader
# ------------------------------------------------------------------------------
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_NODES = {"r": 2, "l": 2, "c": 2, "t": 4, "k": 0}


def _number(text, where):
    if not _NUMBER.match(text):
        raise ChannelError(f"{where}: '{text}' is not a plain number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ChannelError(f"{where}: value {text} must be finite and positive")
    return value


def netlist(path=NETLIST):
    """Text of a channel netlist, after checking its structure.

    Raises ChannelError for a missing, empty, hand-made or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no channel netlist; run {GENERATOR}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ChannelError(f"{path}: empty channel netlist; run {GENERATOR}")
    lines = text.splitlines()
    if not any(f"Generated by {GENERATOR}" in line for line in lines[:8]):
        raise ChannelError(f"{path}: not written by {GENERATOR}")
    opened = closed = False
    count = 0
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if opened or tuple(w.lower() for w in words[1:]) != ("channel",) + PORTS:
                raise ChannelError(f"{where}: expected '.subckt channel {' '.join(PORTS)}'")
            opened = True
        elif key == ".ends":
            if not opened or closed:
                raise ChannelError(f"{where}: stray .ends")
            closed = True
        elif not opened or closed:
            raise ChannelError(f"{where}: line outside the subcircuit")
        elif key[0] in _NODES:
            _check_element(words, where)
            count += 1
        else:
            raise ChannelError(f"{where}: unexpected line '{line}'")
    if not closed:
        raise ChannelError(f"{path}: subcircuit 'channel' is not closed")
    if count == 0:
        raise ChannelError(f"{path}: subcircuit 'channel' is empty")
    return text


def _check_element(words, where):
    kind = words[0][0].lower()
    if kind == "k":
        if len(words) != 4 or words[1][0].lower() != "l" or words[2][0].lower() != "l":
            raise ChannelError(f"{where}: bad coupling line")
        if _number(words[3], where) >= 1:
            raise ChannelError(f"{where}: coupling must be below 1")
        return
    nodes = _NODES[kind]
    if kind == "t":
        fields = dict(w.lower().split("=", 1) for w in words[nodes + 1:] if "=" in w)
        if len(words) != nodes + 4 or set(fields) != {"z0", "td", "rel"}:
            raise ChannelError(f"{where}: expected 'T name n1 n2 n3 n4 z0= td= rel='")
        for value in fields.values():
            _number(value, where)
        return
    if len(words) != nodes + 2:
        raise ChannelError(f"{where}: expected '{words[0]} node node value'")
    _number(words[-1], where)


# ------------------------------------------------------------------------------
# ngspice benches
# ------------------------------------------------------------------------------
def _bench(path, source, analysis, title):
    c_pad = setup("c_pad")
    r_term = setup("r_term")
    return f"""* {title}
{spice.OPTIONS}
.include {Path(path).resolve()}

* transmitter, 50 ohm per side and pads
{source}
Rsp sp tp {r_term:g}
Rsn sn tn {r_term:g}
Ctp tp 0 {c_pad:g}
Ctn tn 0 {c_pad:g}

Xchannel tp tn rp rn channel

* receiver pads and terminations
Crp rp 0 {c_pad:g}
Crn rn 0 {c_pad:g}
Rrp rp 0 {r_term:g}
Rrn rn 0 {r_term:g}

{analysis}
.end
"""


AC_STEP = 10e6
AC_POINTS = 2000
PULSE_START = 100e-12
PULSE_STOP = 6.5e-9


def ac_deck(path=NETLIST):
    """Deck for Sdd21 from 10 MHz to 20 GHz in 10 MHz steps."""
    source = "Vsp sp 0 dc 0 ac 0.5\nVsn sn 0 dc 0 ac -0.5"
    analysis = (f".ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}\n"
                ".control\nrun\nrusage time\nwrite ac.raw v(rp) v(rn)\n.endc")
    return _bench(path, source, analysis, "channel Sdd21 with pads and terminations")


def pulse_deck(path=NETLIST, amplitude=0.5):
    """Deck for the response to one UI launched at the given amplitude."""
    top = UI - EDGE
    pulse = f"{PULSE_START:g} {EDGE:g} {EDGE:g} {top:.6g}"
    source = (f"Vsp sp 0 pulse(0 {amplitude:g} {pulse})\n"
              f"Vsn sn 0 pulse(0 {-amplitude:g} {pulse})")
    analysis = (f".tran 1p {PULSE_STOP:g} 0 1p\n"
                ".control\nrun\nrusage time\nwrite tran.raw v(rp) v(rn)\n.endc")
    return _bench(path, source, analysis, "channel pulse response")


def pulse_centre():
    """Centre of the bench pulse, s."""
    return PULSE_START + (EDGE + UI) / 2


def spice_sdd21(folder, path=NETLIST):
    """Frequencies and Sdd21 from an ngspice .ac run of the netlist."""
    netlist(path)
    spice.run(ac_deck(path), folder, "ac")
    raw = spice.read_raw(Path(folder) / "ac.raw")
    f = raw["frequency"].real
    return f, 2 * (raw["v(rp)"] - raw["v(rn)"])


def spice_pulse(folder, path=NETLIST, amplitude=0.5, step_t=1e-12):
    """Time axis and differential output of the ngspice pulse run.

    The output is resampled on a uniform grid that starts at 0 s.
    """
    netlist(path)
    spice.run(pulse_deck(path, amplitude), folder, "tran")
    raw = spice.read_raw(Path(folder) / "tran.raw")
    time = raw["time"].real
    t = np.arange(0, time[-1], step_t)
    return t, np.interp(t, time, (raw["v(rp)"] - raw["v(rn)"]).real)
