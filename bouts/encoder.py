import math
import random
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy import signal

from bouts import spectrum
from bouts._validate import MeasurementError

__all__ = [
    "MAX_AMPLITUDE",
    "MIN_LOG2_LENGTH",
    "ORDER",
    "OUT_OF_BAND_GAIN",
    "RANGE_CORNER_HZ",
    "Candidate",
    "NoiseTransfer",
    "Selection",
    "check_request",
    "design_ntf",
    "encode",
    "harmonic_level",
    "is_prime",
    "select",
    "worst_phase_floor",
]

ORDER = 3
# The worst-phase floor at 1.2 MHz improves with the out-of-band gain, by about 1.3 dB on average
# from 1.5 to 1.7. 1.65 takes most of that and keeps clear of the top of the allowed range.
OUT_OF_BAND_GAIN = 1.65
PERIODS = 3                # two run-in periods, then the kept one
DITHER = 0.5
FLOOR_CORNER = 1.2e6
HARMONIC_CORNER = 1e6
GRID = 1 << 14
MIN_LOG2_LENGTH = 11
MAX_AMPLITUDE = 0.55   # 1.4 dB below the first overload found, at 0.65 of full scale with 2^16 bits
MAX_QUANTIZER_INPUT = 8.0   # a stable loop stays below about 4, an overloaded one runs away past 1e5
RANGE_CORNER_HZ = {"narrow": 1e6, "wide": 4e6}


@dataclass(frozen=True)
class NoiseTransfer:
    numerator: tuple
    denominator: tuple
    poles: tuple
    obg: float


@dataclass(frozen=True)
class Candidate:
    seed: int
    floor_dbc: float
    floor_phase: int
    harmonic_dbc: float


@dataclass(frozen=True)
class Selection:
    bits: np.ndarray
    ntf: NoiseTransfer
    chosen: Candidate
    candidates: tuple


def is_prime(value):
    if value < 2:
        return False
    return all(value % divisor for divisor in range(2, math.isqrt(value) + 1))


def _peak_gain(poles, order):
    z = np.exp(1j * np.linspace(0, math.pi, GRID + 1))
    gain = np.abs((1 - 1 / z) ** order / np.prod(1 - np.asarray(poles)[:, None] / z, axis=0))
    return float(gain.max())


def _highpass_poles(order, corner):
    _, poles, _ = signal.butter(order, corner, btype="high", output="zpk")
    return np.sort_complex(poles)


def design_ntf(order=ORDER, obg=OUT_OF_BAND_GAIN):
    if order < 1:
        raise ValueError(f"modulator order must be at least 1, got {order}")
    if not 1 < obg < 2**order:
        raise ValueError(f"out-of-band gain {obg} is outside 1 to {2**order}")

    # Pattern files keep the gain to six decimals, and reloading must give the same loop.
    return _design(int(order), round(float(obg), 6))


@lru_cache(maxsize=16)
def _design(order, obg):
    # The peak gain rises with the high-pass corner, so bisect the corner for the asked gain.
    low, high = 1e-6, 1 - 1e-6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _peak_gain(_highpass_poles(order, middle), order) > obg:
            high = middle
        else:
            low = middle
    poles = _highpass_poles(order, 0.5 * (low + high))

    numerator = np.poly(np.ones(order))
    denominator = np.real(np.poly(poles))
    return NoiseTransfer(
        numerator=tuple(float(value) for value in numerator),
        denominator=tuple(float(value) for value in denominator),
        poles=tuple(complex(value) for value in poles),
        obg=_peak_gain(poles, order),
    )


def _input(length, tone_bin, amplitude):
    phase = (tone_bin * np.arange(length, dtype=np.int64)) % length
    return (amplitude * np.sin(2 * math.pi * phase / length)).tolist()


def _modulate(inputs, ntf, state):
    # Error-feedback form with a unity signal transfer. The state holds the quantization error
    # filtered by 1/D(z), and the quantizer input is u + (N(z) - D(z)) times that filtered error.
    c1, c2, c3 = (n - d for n, d in zip(ntf.numerator[1:], ntf.denominator[1:]))
    d1, d2, d3 = ntf.denominator[1:]
    e1, e2, e3 = state
    bits = bytearray(len(inputs))
    levels = [0.0] * len(inputs)

    for _ in range(PERIODS):
        for index, value in enumerate(inputs):
            x = value + c1 * e1 + c2 * e2 + c3 * e3
            output = 1.0 if x >= 0 else -1.0
            error = output - x - d1 * e1 - d2 * e2 - d3 * e3
            e3 = e2
            e2 = e1
            e1 = error
            bits[index] = output > 0
            levels[index] = x
    return np.frombuffer(bytes(bits), dtype=np.uint8).copy(), np.array(levels)


def _start_state(seed, order):
    generator = random.Random(seed)
    return [DITHER * (2 * generator.random() - 1) for _ in range(order)]


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} {value!r} is not an integer")
    return int(value)


def check_request(length, tone_bin, amplitude, seed=0, filter_range=None):
    _integer("seed", seed)
    length = _integer("length", length)
    tone_bin = _integer("tone bin", tone_bin)
    if length < 2**MIN_LOG2_LENGTH or length & (length - 1):
        raise ValueError(f"length {length} is not 2^n with n >= {MIN_LOG2_LENGTH}")
    if not is_prime(tone_bin) or 2 * tone_bin >= length:
        raise ValueError(f"tone bin {tone_bin} is not a prime below half the length {length}")
    if not amplitude > 0:
        raise ValueError(f"amplitude {amplitude} is not positive")
    if amplitude > MAX_AMPLITUDE:
        raise ValueError(f"amplitude {amplitude} is above the modulator's stable input "
                         f"of {MAX_AMPLITUDE} of full scale")
    if filter_range is None:
        return
    if filter_range not in RANGE_CORNER_HZ:
        raise ValueError(f"range {filter_range!r} is not one of {', '.join(RANGE_CORNER_HZ)}")
    frequency = tone_bin / (length * spectrum.BIT_PERIOD)
    corner = RANGE_CORNER_HZ[filter_range]
    if frequency > corner:
        raise ValueError(f"tone at {frequency / 1e6:.3f} MHz (bin {tone_bin} of {length}) is above "
                         f"the {filter_range} range's corner of {corner / 1e6:g} MHz")


def _run(length, tone_bin, amplitude, seed, ntf):
    inputs = _input(length, tone_bin, amplitude)
    return _modulate(inputs, ntf, _start_state(int(seed), ORDER))


def encode(length, tone_bin, amplitude, seed=0, order=ORDER, obg=OUT_OF_BAND_GAIN, ntf=None,
           filter_range=None):
    check_request(length, tone_bin, amplitude, seed, filter_range)
    if ntf is None:
        if order != ORDER:
            raise ValueError(f"the modulator is of order {ORDER}, not {order}")
        ntf = design_ntf(order, obg)
    elif len(ntf.poles) != ORDER:
        raise ValueError(f"the modulator is of order {ORDER}, not {len(ntf.poles)}")
    bits, levels = _run(length, tone_bin, amplitude, seed, ntf)

    # The amplitude bound holds for the default loop. Another out-of-band gain can overload below it.
    peak = float(np.abs(levels).max())
    if not peak <= MAX_QUANTIZER_INPUT:
        raise ValueError(f"the loop overloads at amplitude {amplitude} and out-of-band gain {ntf.obg:.3f}: "
                         f"its quantizer input reaches {peak:.3g}, more than {MAX_QUANTIZER_INPUT:g}")
    return bits


def worst_phase_floor(bits, tone_bin, corner_hz=FLOOR_CORNER, bit_period=spectrum.BIT_PERIOD):
    samples = spectrum.ideal_midbit_samples(bits, corner_hz, bit_period)
    sfdr, phase, _ = spectrum.worst_phase_sfdr(samples, tone_bin, bit_rate=1 / bit_period)
    return -sfdr, phase


def harmonic_level(bits, tone_bin, corner_hz=HARMONIC_CORNER, orders=(2, 3, 4, 5),
                   bit_period=spectrum.BIT_PERIOD):
    lines = spectrum.ideal_lines(bits, corner_hz, bit_period)
    levels = []
    for order in orders:
        if order * tone_bin >= lines.size:
            raise MeasurementError(f"harmonic {order} of bin {tone_bin} lies above the Nyquist bin")
        levels.append(20 * math.log10(lines[order * tone_bin] / lines[tone_bin]))
    return max(levels)


def select(length, tone_bin, amplitude, seeds, order=ORDER, obg=OUT_OF_BAND_GAIN, harmonic_limit=None,
           filter_range=None):
    """Encode one candidate a seed and keep the lowest worst-phase floor, among the candidates
    whose harmonic level meets harmonic_limit when one is given."""
    ntf = design_ntf(order, obg)
    best_bits = None
    best = None
    candidates = []

    for seed in seeds:
        bits = encode(length, tone_bin, amplitude, seed, ntf=ntf, filter_range=filter_range)
        floor, phase = worst_phase_floor(bits, tone_bin)
        harmonic = harmonic_level(bits, tone_bin)
        candidate = Candidate(seed, floor, phase, harmonic)
        candidates.append(candidate)
        if harmonic_limit is not None and harmonic >= harmonic_limit:
            continue
        if best is None or floor < best.floor_dbc:
            best, best_bits = candidate, bits

    if best is None:
        raise ValueError(
            f"no candidate of {len(candidates)} meets the harmonic limit of {harmonic_limit} dBc"
        )
    return Selection(best_bits, ntf, best, tuple(candidates))
