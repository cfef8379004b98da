"""Fits of the Verilog-A model's parameters to block runs, and its mismatch spread."""

import math

import numpy as np

REFERENCE_TEMPERATURE = 27.0
REFERENCE_SUPPLY = 3.3


class FitError(ValueError):
    pass


def finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds no values or a value that is not finite")
    return array


def polynomial(temperatures, values, order):
    """Coefficients c0, c1, ... of a polynomial in T - 27 C, by least squares."""
    t = finite("temperatures", temperatures) - REFERENCE_TEMPERATURE
    y = finite("values", values)
    if len(t) != len(y) or len(set(t)) <= order:
        raise FitError(f"a polynomial of order {order} needs more than {order} distinct temperatures")
    return [float(value) for value in np.polynomial.polynomial.polyfit(t, y, order)]


def evaluate(coefficients, temperatures):
    t = np.asarray(temperatures, dtype=float) - REFERENCE_TEMPERATURE
    return np.polynomial.polynomial.polyval(t, coefficients)


def ladder_offset(codes, levels):
    """N_0 of a tap ladder whose level above its foot is k (N_0 + code), and the largest residual in volts."""
    c = finite("codes", codes)
    y = finite("levels", levels)
    if len(c) != len(y) or len(set(c)) < 2:
        raise FitError("the ladder fit needs levels at two codes at least")
    slope, intercept = np.polyfit(c, y, 1)
    if slope <= 0:
        raise FitError(f"the taps fall with the code ({slope:.3g} V a code)")
    residual = float(np.max(np.abs(y - (slope * c + intercept))))
    return float(intercept / slope), residual


def line_sensitivity(supplies, levels):
    """Relative change of a level per volt of supply, by least squares, against its value at 3.3 V."""
    return supply_line(supplies, levels)[1]


def supply_line(supplies, values):
    """Value at 3.3 V and relative change per volt of a quantity that is a line in the supply."""
    v = finite("supplies", supplies)
    y = finite("values", values)
    if len(v) != len(y) or len(set(v)) < 2:
        raise FitError("a line in the supply needs two supplies at least")
    slope, intercept = np.polyfit(v, y, 1)
    value = float(slope * REFERENCE_SUPPLY + intercept)
    if value <= 0:
        raise FitError(f"the line gives {value:.3g} at {REFERENCE_SUPPLY} V, not a positive value")
    return value, float(slope / value)


def waveform(times, values):
    t = finite("times", times)
    y = finite("values", values)
    if len(t) != len(y) or np.any(np.diff(t) < 0):
        raise FitError("a waveform needs one value a time point, in rising time")
    return t, y


def average(times, values, start, stop):
    """Mean of a sampled waveform from start to stop, by the trapezoid rule with both ends interpolated."""
    t, y = waveform(times, values)
    if not t[0] <= start < stop <= t[-1]:
        raise FitError(f"the waveform from {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def crossing(times, values, level, after, rising):
    """First time after a given time at which a sampled waveform passes level upwards or downwards."""
    t, y = waveform(times, values)
    if not t[0] <= after < t[-1]:
        raise FitError(f"the waveform from {t[0]:.4g} to {t[-1]:.4g} s does not hold {after:.4g} s")
    later = t > after
    t, y = np.concatenate(([after], t[later])), np.concatenate(([np.interp(after, t, y)], y[later]))
    below = y < level
    for index in range(1, len(t)):
        if below[index - 1] == rising and below[index] != rising:
            share = (level - y[index - 1]) / (y[index] - y[index - 1])
            return float(t[index - 1] + share * (t[index] - t[index - 1]))
    direction = "rises" if rising else "falls"
    raise FitError(f"the waveform never {direction} through {level:.4g} after {after:.4g} s")


def output_impedance(frequencies, impedances, corner=1e4, high=1e5):
    """R_out, L_out and R_high of Z = R_out + (j 2 pi f L_out parallel to R_high).

    R_out is the real part at the lowest frequency, L_out comes from the imaginary part up to corner,
    where R_high hardly acts, and R_high from the admittance of the rest from high upwards.
    """
    f = finite("frequencies", frequencies)
    z = np.asarray(impedances, dtype=complex)
    if len(f) != len(z) or not np.all(np.isfinite(z)):
        raise FitError("the impedance fit needs finite points at every frequency")
    order = np.argsort(f)
    f, z = f[order], z[order]
    low, top = (f > f[0]) & (f <= corner), f >= high
    if low.sum() < 2 or top.sum() < 2:
        raise FitError(f"the impedance fit needs two points above {f[0]:g} Hz up to {corner:g} Hz and two from {high:g} Hz")
    resistance = float(z[0].real)
    rest = z - resistance
    omega = 2 * math.pi * f
    inductance = float(np.sum(omega[low] * rest[low].imag) / np.sum(omega[low] ** 2))
    conductance = float(np.mean((1 / rest[top]).real))
    if resistance <= 0 or inductance <= 0 or conductance <= 0:
        raise FitError(f"the output impedance gives R_out {resistance:.3g}, L_out {inductance:.3g}, 1/R_high {conductance:.3g}")
    return resistance, inductance, 1 / conductance


def noise_density(frequencies, white, flicker, pole):
    """Density in V/sqrt(Hz) of white and flicker noise through one pole."""
    f = np.asarray(frequencies, dtype=float)
    return np.sqrt((white**2 + flicker**2 / f) / (1 + (f / pole) ** 2))


def noise(frequencies, density):
    """White density, flicker density at 1 Hz and the pole, fitted to a density in V/sqrt(Hz).

    The pole is searched on a fine logarithmic grid and the two powers are a non-negative least-squares
    fit at each pole, weighted by frequency, so that the decades that make most of the integral count most.
    """
    f = finite("frequencies", frequencies)
    s = finite("density", density) ** 2
    if len(f) != len(s) or len(f) < 4 or np.any(f <= 0) or np.any(s <= 0):
        raise FitError("the noise fit needs four positive points at least")
    weight = np.sqrt(f) / s
    best = None
    for pole in np.geomspace(f.min() / 10, f.max() * 100, 600):
        shape = 1 / (1 + (f / pole) ** 2)
        basis = np.stack([shape, shape / f], axis=1) * weight[:, None]
        powers, *_ = np.linalg.lstsq(basis, s * weight, rcond=None)
        powers = np.maximum(powers, 0.0)
        error = float(np.sum((basis @ powers - s * weight) ** 2))
        if best is None or error < best[0]:
            best = (error, math.sqrt(powers[0]), math.sqrt(powers[1]), float(pole))
    return best[1:]


def integrated(frequencies, density):
    """Root of the trapezoid integral of a density in V/sqrt(Hz)."""
    f = finite("frequencies", frequencies)
    s = finite("density", density) ** 2
    return float(math.sqrt(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f))))


def rppd_sigma(width_um, length_um):
    """Relative sigma of one rppd strip from the kit's local-variation figures.

    The kit's r3_cmc card sets smm_rsh = 1.5 %um and smm_w = smm_l = 0.01 um^1.5, and the heads add
    35 Ohm um of width each, which do not vary. Sheet, width and length draws are independent.
    """
    sheet = 0.015 / math.sqrt(width_um * length_um)
    width = 0.01 / math.sqrt(length_um) / width_um
    length = 0.01 / math.sqrt(width_um) / length_um
    body = 260.0 * length_um / width_um
    heads = 2 * 35.0 / width_um
    return math.sqrt(sheet**2 + width**2 + length**2) * body / (body + heads)


def samples(effects, count, seed):
    """count draws of the summed effects, one standard normal number a group.

    effects maps each group to the change it makes at one sigma, as a tuple of any figures. The result
    is an array of count rows and one column a figure.
    """
    if not effects:
        raise FitError("no device group to draw")
    matrix = np.array(list(effects.values()), dtype=float)
    if not np.all(np.isfinite(matrix)):
        raise FitError("a group's effect is not finite")
    draws = np.random.default_rng(seed).standard_normal((count, len(matrix)))
    return draws @ matrix
