"""Tone extraction and RF figures from ngspice waveforms on their own time points."""

import math

import numpy as np


class ToneError(ValueError):
    """A waveform or window that cannot give a trustworthy figure."""


# WAVEFORM FILES

def read_wrdata(path, names=None):
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ToneError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise ToneError(f"{path}: no wrdata header with a time column")
    if not rows:
        raise ToneError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ToneError(f"{path}: unparsed row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ToneError(f"{path}: rows do not match the {len(header)} header columns")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name not in columns:
            raise ToneError(f"{path}: vector {name} missing")
    return columns


# DFT ON THE SIMULATOR'S TIME POINTS

def _segment_weights(b):
    """Integrals of (1 - v) e^(b v) and v e^(b v) over v in [0, 1], element-wise."""
    w0 = np.empty_like(b)
    w1 = np.empty_like(b)
    small = np.abs(b) < 0.5
    if np.any(small):
        # series keeps full precision where the closed form cancels
        bs = b[small]
        total = np.zeros_like(bs)
        first = np.zeros_like(bs)
        term = np.ones_like(bs)
        for n in range(16):
            total += term / (n + 1)
            first += term / (n + 2)
            term = term * bs / (n + 1)
        w1[small] = first
        w0[small] = total - first
    large = ~small
    if np.any(large):
        bl = b[large]
        eb = np.exp(bl)
        total = (eb - 1) / bl
        first = (eb * (bl - 1) + 1) / bl**2
        w1[large] = first
        w0[large] = total - first
    return w0, w1


def _window(t, x, t0, t1):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise ToneError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ToneError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ToneError("time points are not in order")
    if not t1 > t0:
        raise ToneError("empty window")
    if t0 < t[0] or t1 > t[-1]:
        raise ToneError(f"window {t0:g} to {t1:g} s lies outside the data {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return tw, xw


def tone(t, x, freq, t0, t1, points_per_period=8):
    """Complex amplitude X of x(t) = |X| cos(2 pi f t + arg X) over a coherent window.

    The waveform is taken as linear between the simulator's points, and that
    piecewise-linear signal is integrated exactly, so uneven steps need no resampling.
    At freq = 0 the result is the window's mean.
    """
    if freq < 0:
        raise ToneError("negative frequency")
    tw, xw = _window(t, x, t0, t1)
    span = t1 - t0
    step = np.diff(tw)
    if freq == 0:
        return complex(np.sum(step * (xw[:-1] + xw[1:])) / (2 * span))
    cycles = freq * span
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise ToneError(f"{freq:g} Hz is not coherent with a {span:g} s window")
    if step.max() > 1 / (freq * points_per_period):
        raise ToneError(f"time step {step.max():g} s too coarse for {freq:g} Hz")
    omega = 2 * math.pi * freq
    w0, w1 = _segment_weights(-1j * omega * step)
    integral = np.sum(step * np.exp(-1j * omega * tw[:-1]) * (xw[:-1] * w0 + xw[1:] * w1))
    return complex(2 * integral / span)


def mean(t, x, t0, t1):
    return tone(t, x, 0.0, t0, t1).real


def peak(t, x, t0, t1):
    """Largest magnitude of x(t) within a window."""
    _, xw = _window(t, x, t0, t1)
    return float(np.max(np.abs(xw)))


# PULSE LEVELS

def pulse_levels(t, x, t0, t1):
    """Mean level at the middle of the high stretches and of the low stretches within a window.

    Stretches are split at the mid-swing; a stretch cut by either end of the window is left out.
    """
    tw, xw = _window(t, x, t0, t1)
    middle = (xw.max() + xw.min()) / 2
    above = xw > middle
    edges = np.flatnonzero(np.diff(above.astype(int))) + 1
    bounds = np.concatenate(([0], edges, [len(xw)]))
    centres = {True: [], False: []}
    for start, stop in zip(bounds[1:-2], bounds[2:-1]):
        centre = (tw[start] + tw[stop - 1]) / 2
        centres[bool(above[start])].append(np.interp(centre, tw, xw))
    if not (centres[True] and centres[False]):
        raise ToneError("the waveform does not switch within the window")
    return float(np.mean(centres[True])), float(np.mean(centres[False]))


# RF FIGURES

def db20(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise ToneError("zero amplitude has no level in dB")
    return 20 * math.log10(magnitude)


def available_power_dbm(emf_peak, source_ohm):
    """Available power of a sine source of peak EMF behind source_ohm."""
    if source_ohm <= 0:
        raise ToneError("source resistance must be positive")
    return 10 * math.log10(emf_peak**2 / (8 * source_ohm) / 1e-3)


def emf_peak_for_dbm(power_dbm, source_ohm):
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def s11_db(voltage, current, reference_ohm=100.0):
    """Reflection at a port from the voltage across it and the current into it."""
    if current == 0:
        raise ToneError("no port current")
    impedance = voltage / current
    return db20((impedance - reference_ohm) / (impedance + reference_ohm))


def iq_phase_deg(i_phasor, q_phasor):
    """Phase of Q relative to I, in (-180, 180]."""
    if i_phasor == 0 or q_phasor == 0:
        raise ToneError("a quadrature output has no tone")
    return math.degrees(np.angle(q_phasor / i_phasor))


def image_rejection_db(i_phasor, q_phasor):
    """Image rejection after an ideal 90 degree combiner, from the I/Q gain and phase error."""
    ratio = q_phasor / i_phasor * np.exp(-1j * math.pi / 2)
    wanted = abs(1 + ratio) ** 2
    image = abs(1 - ratio) ** 2
    if image == 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def iip3_dbm(tone_dbm, equivalent_dbm):
    """Input intercept from a tone's power and the power of an in-band tone equal to its IM3."""
    return tone_dbm + (tone_dbm - equivalent_dbm) / 2


def iip2_dbm(tone_dbm, equivalent_dbm):
    """Input intercept from a tone's power and the power of an in-band tone equal to its IM2."""
    return 2 * tone_dbm - equivalent_dbm


# WORST CASES

def worst_low(values):
    """Least of a set of figures where a low value is the bad one."""
    return _checked(values).min()


def worst_high(values):
    """Greatest of a set of figures where a high value is the bad one."""
    return _checked(values).max()


def _checked(values):
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise ToneError("no figure to take the worst of")
    if not np.all(np.isfinite(array)):
        raise ToneError("a figure is not finite")
    return array
