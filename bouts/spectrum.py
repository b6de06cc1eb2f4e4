import math

import numpy as np
from scipy.linalg import expm

from bouts import _validate as check
from bouts._validate import MeasurementError

__all__ = [
    "BIT_PERIOD",
    "MeasurementError",
    "harmonics_dbc",
    "ideal_lines",
    "ideal_midbit_samples",
    "ideal_tone",
    "resample",
    "sfdr_dbc",
    "tone",
    "worst_phase_sfdr",
]

BIT_PERIOD = 6.25e-9
FLOOR_DB = -400.0


def resample(t, v, t_start, period, n):
    t, v = check.waveform(t, v)
    t_start = check.number("t_start", t_start)
    period = check.number("period", period, positive=True)
    n = check.integer("n", n, minimum=2)

    # Allow a rounding slack at the end, since a run often stops exactly one period after t_start.
    slack = 1e-9 * period
    if t_start < t[0] - slack or t_start + period > t[-1] + slack:
        raise MeasurementError(
            f"window {t_start:.6g} s to {t_start + period:.6g} s lies outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )

    points = t_start + period * np.arange(n) / n
    return np.interp(points, t, v)


def _lines(values):
    spectrum = np.abs(np.fft.rfft(values)) / values.size
    spectrum[1:] *= 2
    if values.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def _tone_bin(tone_bin, size):
    tone_bin = check.integer("tone_bin", tone_bin, minimum=1)
    if 2 * tone_bin >= size:
        raise MeasurementError(f"tone bin {tone_bin} is not below the Nyquist bin of {size} points")
    return tone_bin


def _dbc(level, reference):
    if reference <= 0:
        raise MeasurementError("the tone line is zero")
    return max(20 * math.log10(level / reference) if level > 0 else FLOOR_DB, FLOOR_DB)


def tone(values, tone_bin):
    values = check.samples("values", values, minimum=4)
    tone_bin = _tone_bin(tone_bin, values.size)
    return float(_lines(values)[tone_bin])


def harmonics_dbc(values, tone_bin, orders=(2, 3, 4, 5)):
    values = check.samples("values", values, minimum=4)
    tone_bin = _tone_bin(tone_bin, values.size)
    if orders is None or len(orders) == 0:
        raise MeasurementError("no harmonic orders given")

    lines = _lines(values)
    levels = {}
    for order in orders:
        order = check.integer("harmonic order", order, minimum=2)
        line = order * tone_bin
        if line > values.size // 2:
            raise MeasurementError(
                f"harmonic {order} of bin {tone_bin} lies above the Nyquist bin of {values.size} points"
            )
        levels[order] = _dbc(lines[line], lines[tone_bin])
    return levels, max(levels.values())


def sfdr_dbc(samples, tone_bin, fs, band_hz):
    samples = check.samples("samples", samples, minimum=4)
    tone_bin = _tone_bin(tone_bin, samples.size)
    fs = check.number("fs", fs, positive=True)
    band_hz = check.number("band_hz", band_hz, positive=True)

    last = min(int(math.floor(band_hz * samples.size / fs * (1 + 1e-12))), samples.size // 2)
    if last < tone_bin:
        raise MeasurementError(f"tone bin {tone_bin} lies above the band of {band_hz:.6g} Hz")
    if last < 2:
        raise MeasurementError(f"the band of {band_hz:.6g} Hz holds no line besides the tone")

    lines = _lines(samples)
    others = np.delete(lines[1 : last + 1], tone_bin - 1)
    return -_dbc(float(others.max()), float(lines[tone_bin]))


def worst_phase_sfdr(bit_rate_samples, tone_bin_in_decimated, decimation=8, band_hz=10e6,
                     bit_rate=1 / BIT_PERIOD):
    decimation = check.integer("decimation", decimation, minimum=1)
    bit_rate_samples = check.samples("bit_rate_samples", bit_rate_samples, minimum=4 * decimation)
    bit_rate = check.number("bit_rate", bit_rate, positive=True)
    if bit_rate_samples.size % decimation:
        raise MeasurementError(
            f"{bit_rate_samples.size} samples do not hold a whole number of {decimation}-sample frames"
        )

    results = [
        sfdr_dbc(bit_rate_samples[phase::decimation], tone_bin_in_decimated, bit_rate / decimation, band_hz)
        for phase in range(decimation)
    ]
    phase = int(np.argmin(results))
    return results[phase], phase, results


# IDEAL RECONSTRUCTION FILTER

def _levels(bits):
    return 2.0 * check.bits(bits, minimum=2) - 1.0


def _butterworth(corner_hz):
    omega = 2 * math.pi * check.number("corner_hz", corner_hz, positive=True)
    a = np.array([[0.0, 1.0], [-omega**2, -math.sqrt(2) * omega]])
    b = np.array([0.0, omega**2])
    return a, b


def _hold(a, b, duration):
    state = expm(a * duration)
    return state, np.linalg.solve(a, (state - np.eye(2)) @ b)


def ideal_midbit_samples(bits, corner_hz, bit_period=BIT_PERIOD, vdd=1.0):
    """Periodic steady state of the NRZ pattern of levels +/-vdd through the ideal
    second-order Butterworth low-pass, sampled in the middle of every bit."""
    levels = _levels(bits)
    bit_period = check.number("bit_period", bit_period, positive=True)
    vdd = check.number("vdd", vdd, positive=True)
    a, b = _butterworth(corner_hz)

    # Exact for a piecewise-constant input. The state steps by whole bits, and the output is
    # read half a bit after each step.
    bit_state, bit_input = _hold(a, b, bit_period)
    half_state, half_input = _hold(a, b, bit_period / 2)

    z = np.exp(2j * math.pi * np.arange(levels.size // 2 + 1) / levels.size)
    (a11, a12), (a21, a22) = bit_state
    determinant = (z - a11) * (z - a22) - a12 * a21
    first = ((z - a22) * bit_input[0] + a12 * bit_input[1]) / determinant
    second = (a21 * bit_input[0] + (z - a11) * bit_input[1]) / determinant
    response = half_state[0, 0] * first + half_state[0, 1] * second + half_input[0]

    return vdd * np.fft.irfft(np.fft.rfft(levels) * response, levels.size)


def ideal_lines(bits, corner_hz, bit_period=BIT_PERIOD, vdd=1.0):
    """Peak amplitude of every line, DC to half the bit count, of the continuous output
    of the NRZ pattern through the ideal filter, hold sinc included."""
    levels = _levels(bits)
    bit_period = check.number("bit_period", bit_period, positive=True)
    vdd = check.number("vdd", vdd, positive=True)
    corner_hz = check.number("corner_hz", corner_hz, positive=True)

    harmonic = np.arange(levels.size // 2 + 1)
    frequency = harmonic / (levels.size * bit_period)
    filter_gain = 1 / np.sqrt(1 + (frequency / corner_hz) ** 4)
    lines = np.abs(np.fft.rfft(levels)) / levels.size * np.abs(np.sinc(harmonic / levels.size)) * filter_gain
    lines[1:] *= 2
    return vdd * lines


def ideal_tone(bits, tone_bin, vdd, corner_hz, bit_period=BIT_PERIOD):
    lines = ideal_lines(bits, corner_hz, bit_period, vdd)
    tone_bin = _tone_bin(tone_bin, 2 * (lines.size - 1))
    return float(lines[tone_bin])
