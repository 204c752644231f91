# ==============================================================================
# loop.py -- timing-loop design figures and jitter budget
# ==============================================================================
"""Gains of the second-order timing loop.

The coefficients follow the exponential design equations of "Effects of
Transmitter Symbol Clock Jitter Upon Ground Receiver Performance", section
II.B, and the closed-loop response is its analog second-order H(j2piF). The
phase-detector gain A*K is taken from the dither sequence that rtl/cdr_loop.sv
produces and the transition density of PRBS7.
"""

import re
from pathlib import Path

import numpy as np
from scipy import special

from rajolo import prbs

# ------------------------------------------------------------------------------
# Constants of the slice
# ------------------------------------------------------------------------------
BIT_RATE = 12e9
WORD_RATE = 750e6
T = 1 / WORD_RATE
UI = 1 / BIT_RATE
STEPS = 128                       # interpolator steps in a 6 GHz cycle (2 UI)
STEP = 2 * UI / STEPS
STEPS_PER_UI = STEPS // 2
EDGES_PER_WORD = 16

KP_FRACTION_BITS = 20             # KP register in 2^-20 steps a vote
KI_FRACTION_BITS = 32             # KI register in 2^-32 steps a vote
PHASE_INTEGER_BITS = 7
PHASE_FRACTION_BITS = 32
INTEGRAL_BITS = 34                # signed, in 2^-32 steps a word
STEP_LIMIT = 1.0                  # steps a word, integral and accumulator step

ZETA = 5.0
BL_T = 0.001
DEPTH = 13

RTL_PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "rx_pkg.sv"


class LoopError(ValueError):
    """A design input or a file that cannot give the loop figures."""


# ------------------------------------------------------------------------------
# Exponential design equations
# ------------------------------------------------------------------------------
def natural_frequency_t(zeta=ZETA, bl_t=BL_T):
    """omega_n*T from the normalised loop bandwidth B_L*T."""
    if zeta <= 0 or bl_t <= 0:
        raise LoopError("zeta and B_L*T must be positive")
    return 2 * bl_t / (zeta * (1 + 1 / (4 * zeta**2)))


def coefficients(zeta=ZETA, bl_t=BL_T):
    """(alpha*A*K, beta*A*K, omega_n*T).

    The cosine of the beta equation takes the argument omega_n*T*sqrt(1 - zeta^2),
    which is imaginary for zeta > 1 and turns into a cosh.
    """
    wt = natural_frequency_t(zeta, bl_t)
    decay = np.exp(-zeta * wt)
    if zeta > 1:
        swing = np.cosh(wt * np.sqrt(zeta**2 - 1))
    elif zeta < 1:
        swing = np.cos(wt * np.sqrt(1 - zeta**2))
    else:
        swing = 1.0
    alpha_ak = 1 - decay**2
    beta_ak = 1 + decay**2 - 2 * decay * swing
    return alpha_ak, beta_ak, wt


def bandwidth(bl_t=BL_T, word_rate=WORD_RATE):
    """B_L in Hz."""
    return bl_t * word_rate


def natural_frequency(zeta=ZETA, bl_t=BL_T, word_rate=WORD_RATE):
    """F_n = (1/pi) (4 zeta / (4 zeta^2 + 1)) B_L in Hz."""
    return 4 * zeta / (4 * zeta**2 + 1) * bandwidth(bl_t, word_rate) / np.pi


# ------------------------------------------------------------------------------
# Phase-detector gain from the dither
# ------------------------------------------------------------------------------
def dither_sequence(depth=DEPTH, count=None):
    """Dither offsets a word, as cdr_loop produces them from reset.

    The triangle starts at -depth moving up, holds one extra word at each end
    and otherwise moves one step a word. count defaults to one period,
    2*(2*depth + 1) words.
    """
    if depth < 0 or depth > 31:
        raise LoopError("the dither depth register holds 0 to 31")
    if count is None:
        count = 2 * (2 * depth + 1)
    offset, rising = -depth, True
    offsets = np.empty(count, dtype=int)
    for n in range(count):
        offsets[n] = offset
        if rising:
            if offset >= depth:
                rising = False
            else:
                offset += 1
        else:
            if offset <= -depth:
                rising = True
            else:
                offset -= 1
    return offsets


def detector_characteristic(offsets, errors):
    """Mean vote a transition against the edge clock's phase error (steps).

    A positive error means the edge clock is late, which gives a late vote
    (-1). A sample exactly on the transition counts as zero.
    """
    offsets = np.asarray(offsets, dtype=float)
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    if offsets.size == 0:
        raise LoopError("empty dither sequence")
    return np.array([-np.mean(np.sign(e + offsets)) for e in errors])


def detector_slope(offsets):
    """Votes a step a transition near lock, from the mean votes at -1 and +1 step."""
    low, high = detector_characteristic(offsets, [-1.0, 1.0])
    return (low - high) / 2


def transitions_per_word(bits=None):
    """Transitions per 16 edges of a periodic pattern (PRBS7 by default)."""
    if bits is None:
        bits = prbs.prbs7(prbs.PERIOD)
    bits = np.asarray(bits)
    if bits.size < 2:
        raise LoopError("a pattern needs at least two bits")
    return EDGES_PER_WORD * np.count_nonzero(bits != np.roll(bits, 1)) / bits.size


# ------------------------------------------------------------------------------
# Design figures
# ------------------------------------------------------------------------------
def design(zeta=ZETA, bl_t=BL_T, depth=DEPTH, word_rate=WORD_RATE, offsets=None):
    """Every figure of the loop design as a dict."""
    alpha_ak, beta_ak, wt = coefficients(zeta, bl_t)
    if offsets is None:
        offsets = dither_sequence(depth)
    slope = detector_slope(offsets)
    transitions = transitions_per_word()
    ak = transitions * slope
    kp = alpha_ak / ak
    ki = beta_ak / ak
    return {
        "zeta": zeta,
        "bl_t": bl_t,
        "t_s": 1 / word_rate,
        "b_l_hz": bandwidth(bl_t, word_rate),
        "f_n_hz": natural_frequency(zeta, bl_t, word_rate),
        "omega_n_t": wt,
        "alpha_ak": alpha_ak,
        "beta_ak": beta_ak,
        "depth": depth,
        "slope_per_transition": slope,
        "transitions_per_word": transitions,
        "ak": ak,
        "kp": kp,
        "ki": ki,
        "kp_register": int(round(kp * 2**KP_FRACTION_BITS)),
        "ki_register": int(round(ki * 2**KI_FRACTION_BITS)),
    }


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def closed_loop(f, zeta=ZETA, f_n=None):
    """Analog second-order H(j2piF) for an array of frequencies (Hz)."""
    if f_n is None:
        f_n = natural_frequency(zeta)
    x = np.asarray(f, dtype=float) / f_n
    return (1 + 2j * zeta * x) / ((1 - x**2) + 2j * zeta * x)


def error_transfer(f, zeta=ZETA, f_n=None):
    """1 - H(j2piF): the part of the input jitter the loop leaves."""
    return 1 - closed_loop(f, zeta, f_n)


def discrete_poles(alpha_ak, beta_ak):
    """Poles of phase/error for the loop filter (alpha(1-z^-1) + beta)/(1-z^-1)^2."""
    return np.roots([1.0, -(2 - alpha_ak - beta_ak), 1 - alpha_ak])


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------
TOLERANCE_TONE_HZ = 473e3
TOLERANCE_UI = 0.2
RANDOM_JITTER_S = 1e-12
TARGET_BER = 1e-12
INTERPOLATOR_UI = 0.018           # DNL and quantisation allocation
TRACKING_ALLOWANCE_UI = 0.166     # tracking error allowed for a partly saturated detector


def q_factor(ber=TARGET_BER):
    """Q with 0.5*erfc(Q/sqrt(2)) = ber."""
    if not 0 < ber < 0.5:
        raise LoopError("the target BER must lie between 0 and 0.5")
    return np.sqrt(2) * special.erfcinv(2 * ber)


def tracking_error_ui(amplitude_ui, f, zeta=ZETA, f_n=None):
    """Peak timing error left by the loop for sinusoidal jitter of amplitude_ui."""
    return amplitude_ui * np.abs(error_transfer(f, zeta, f_n))


def jitter_budget(zeta=ZETA, f_n=None, depth=DEPTH):
    """The half-opening the timing budget needs at the tolerance tone."""
    tracking = float(tracking_error_ui(TOLERANCE_UI, TOLERANCE_TONE_HZ, zeta, f_n))
    random_ui = q_factor() * RANDOM_JITTER_S / UI
    linear_range = depth * STEP / UI
    return {
        "tracking_ui": tracking,
        "tracking_allowance_ui": TRACKING_ALLOWANCE_UI,
        "detector_range_ui": linear_range,
        "detector_margin_ui": linear_range - tracking,
        "random_ui": random_ui,
        "interpolator_ui": INTERPOLATOR_UI,
        "half_opening_linear_ui": tracking + random_ui + INTERPOLATOR_UI,
        "half_opening_needed_ui": max(tracking, TRACKING_ALLOWANCE_UI) + random_ui + INTERPOLATOR_UI,
    }


def timing_ber(half_opening_ui, tracking_ui, random_ui, density=0.5, points=256):
    """Estimated BER of a sampler at the eye centre with sinusoidal tracking error.

    The sample fails when the transition on either side of the bit, moved by
    Gaussian jitter of random_ui rms, crosses it. Each side carries a
    transition with probability density. The tracking error moves the sample
    as tracking_ui*sin(theta), averaged over theta.
    """
    if half_opening_ui <= 0 or random_ui <= 0:
        raise LoopError("the half-opening and the random jitter must be positive")
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    shift = tracking_ui * np.sin(theta)
    left = 0.5 * special.erfc((half_opening_ui - shift) / (random_ui * np.sqrt(2)))
    right = 0.5 * special.erfc((half_opening_ui + shift) / (random_ui * np.sqrt(2)))
    return density * float(np.mean(left + right))


# ------------------------------------------------------------------------------
# Word-by-word loop with the dithered detector
# ------------------------------------------------------------------------------
def simulate(words, ppm=0.0, start_error=0.0, kp_register=None, ki_register=None,
             shift=4, shift_length=2048, depth=DEPTH, delay=6, transitions=None):
    """Edge-clock phase error (steps) a word, for the loop as rx_logic runs it.

    Each word gives transitions*sign votes from the edge clock's place (pi_d
    plus dither) against the input. The filter with its limits, the gain
    shift schedule and pi_d's one step a word follow cdr_loop. delay is the
    words from a code to its votes in the filter.
    """
    figures = design(depth=depth)
    if kp_register is None:
        kp_register = figures["kp_register"]
    if ki_register is None:
        ki_register = figures["ki_register"]
    if transitions is None:
        transitions = figures["transitions_per_word"]
    if words < 1 or delay < 0 or shift_length < 1:
        raise LoopError("words and shift_length must be positive, delay not negative")
    kp = kp_register / 2**KP_FRACTION_BITS
    ki = ki_register / 2**KI_FRACTION_BITS
    drift = ppm * 1e-6 * EDGES_PER_WORD * STEPS_PER_UI
    offsets = dither_sequence(depth, words + delay)

    pi_d = 0
    phase = 0.0
    integral = 0.0
    shift_count = 0
    history = [0.0] * (delay + 1)
    errors = np.empty(words)
    for n in range(words):
        incoming = start_error + drift * n
        errors[n] = pi_d - incoming
        history.append(pi_d + offsets[n] - incoming)
        seen = history.pop(0)
        vote = -transitions * np.sign(seen)

        phase += np.clip(kp * 2**shift * vote + integral, -STEP_LIMIT, STEP_LIMIT)
        integral = np.clip(integral + ki * 4**shift * vote, -STEP_LIMIT, STEP_LIMIT)
        if shift > 0:
            shift_count += 1
            if shift_count >= shift_length:
                shift -= 1
                shift_count = 0
        target = np.floor(phase)
        if target > pi_d:
            pi_d += 1
        elif target < pi_d:
            pi_d -= 1
    return errors


# ------------------------------------------------------------------------------
# Reset values of the RTL
# ------------------------------------------------------------------------------
_LOCALPARAM = re.compile(
    r"localparam\s+logic\s*\[\s*\d+\s*:\s*0\s*\]\s+(\w+)\s*=\s*\d+'d(\d+)\s*;")


def rtl_resets(path=RTL_PACKAGE):
    """Sized decimal localparams of rx_pkg.sv as a dict of ints."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    values = {name: int(value) for name, value in _LOCALPARAM.findall(path.read_text())}
    needed = ("KP_RESET", "KI_RESET", "DITHER_RESET", "SEPARATION_RESET",
              "BOOST1_RESET", "BOOST2_RESET")
    missing = [name for name in needed if name not in values]
    if missing:
        raise LoopError(f"{path} lacks {', '.join(missing)}")
    return values
