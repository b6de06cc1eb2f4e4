import math
from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import Polynomial

from bouts import _validate as check
from bouts import spectrum
from bouts._validate import MeasurementError

__all__ = [
    "ADC_DECIMATION",
    "Driver",
    "Loop",
    "MeasurementError",
    "Network",
    "Noise",
    "OpAmp",
    "Result",
    "adc_sfdr",
    "driver_input",
    "filter_output",
    "noise_sequence",
    "run",
]

ADC_DECIMATION = 8
BAND_HZ = 10e6
MAX_ITERATIONS = 100
TOLERANCE = 1e-10      # V, change of the op-amp's error input between iterations


# DRIVER

@dataclass(frozen=True)
class Driver:
    """Loaded NRZ levels of each side (V) and the area delay of each of its edges (s)."""

    high_p: float
    low_p: float
    high_n: float
    low_n: float
    rise_p: float = 0.0
    fall_p: float = 0.0
    rise_n: float = 0.0
    fall_n: float = 0.0

    @classmethod
    def ideal(cls, vdd):
        return cls(vdd, 0.0, vdd, 0.0)

    def __post_init__(self):
        for name in ("high_p", "low_p", "high_n", "low_n", "rise_p", "fall_p", "rise_n", "fall_n"):
            check.number(f"driver {name}", getattr(self, name))
        if self.high_p <= self.low_p or self.high_n <= self.low_n:
            raise MeasurementError("a driver side has its high level at or below its low level")

    @property
    def asymmetry(self):
        """Differential lone-high minus lone-low area in bit-period seconds: (fall - rise) of p less that of n."""
        return (self.fall_p - self.rise_p) - (self.fall_n - self.rise_n)


def driver_input(bits, driver, substeps):
    """Differential drive dp - dn held over each substep, and the area (V s) that each edge adds.

    A late edge of swing S and area delay d takes S d from the ideal step. When bs rises, dp rises
    and dn falls, so the difference loses S_p d_rise_p + S_n d_fall_n; when bs falls it gains
    S_p d_fall_p + S_n d_rise_n. The pattern is cyclic, so bit 0 has an edge if the last bit differs.
    """
    bits = check.bits(bits, minimum=2)
    substeps = check.integer("substeps", substeps, minimum=1)
    swing_p = driver.high_p - driver.low_p
    swing_n = driver.high_n - driver.low_n

    level = np.where(bits == 1, driver.high_p - driver.low_n, driver.low_p - driver.high_n)
    rising = (bits == 1) & (np.roll(bits, 1) == 0)
    falling = (bits == 0) & (np.roll(bits, 1) == 1)
    area = (np.where(rising, -(swing_p * driver.rise_p + swing_n * driver.fall_n), 0.0)
            + np.where(falling, swing_p * driver.fall_p + swing_n * driver.rise_n, 0.0))

    held = np.repeat(level, substeps)
    impulses = np.zeros(held.size)
    impulses[::substeps] = area
    return held, impulses


# FILTER

@dataclass(frozen=True)
class Network:
    """Differential half circuit of the MFB low-pass. c1 is twice the floating C1."""

    r1: float
    r2: float
    r3: float
    c1: float
    c2: float

    @classmethod
    def butterworth(cls, corner_hz, resistance=20e3):
        """R1 = R2 = R, R3 = R/2 and C1 = 4 C2 give Q = 0.707 and a DC gain of one."""
        corner_hz = check.number("corner_hz", corner_hz, positive=True)
        c2 = 1 / (2 * math.pi * corner_hz * resistance * math.sqrt(2))
        return cls(resistance, resistance, resistance / 2, 4 * c2, c2)

    def __post_init__(self):
        for name in ("r1", "r2", "r3", "c1", "c2"):
            check.number(f"network {name}", getattr(self, name), positive=True)

    @property
    def corner_hz(self):
        """-3 dB corner with an ideal op-amp."""
        omega0 = 1 / math.sqrt(self.r2 * self.r3 * self.c1 * self.c2)
        q = math.sqrt(self.r2 * self.r3 * self.c1 * self.c2) / (
            self.c2 * (self.r2 + self.r3 + self.r2 * self.r3 / self.r1))
        a = 1 / q**2 - 2
        return omega0 / (2 * math.pi) * math.sqrt((-a + math.sqrt(a * a + 4)) / 2)


@dataclass(frozen=True)
class OpAmp:
    """A(s) = A0 / ((1 + s/wa)(1 + s/w2)), the input a static function of the output and a slew limit.

    excess(vo) is the input voltage that the loaded op-amp needs at a DC output vo beyond vo/A0:
    its offset, even order from mismatch, and the compression of the output stage. It holds
    between swing[0] and swing[1].
    """

    gain: float
    dominant_hz: float
    second_hz: float
    slew: float
    excess: Polynomial = field(default_factory=lambda: Polynomial([0.0]))
    swing: tuple = (-math.inf, math.inf)

    @classmethod
    def ideal(cls):
        return cls(1e9, 1e3, 1e15, math.inf)

    def __post_init__(self):
        for name in ("gain", "dominant_hz", "second_hz", "slew"):
            value = getattr(self, name)
            if not (isinstance(value, float) and value == math.inf):
                check.number(f"op-amp {name}", value, positive=True)

    def linear(self):
        """The same op-amp with no excess input and no slew limit."""
        return OpAmp(self.gain, self.dominant_hz, self.second_hz, math.inf)

    @property
    def unity_omega(self):
        return 2 * math.pi * self.gain * self.dominant_hz


def _state_space(network, opamp):
    """States x (X node), vi (op-amp input), w (first pole), vo (output); inputs u and e.

        C1 dx/dt  = G1 (u - x) + G2 (-vo - x) + G3 (vi - x)
        C2 dvi/dt = G3 (x - vi) - C2 dvo/dt
        dw/dt     = wu (vi + e - vo/A0)
        dvo/dt    = w2 (w - vo)

    The half circuit takes its feedback from the other side, hence -vo. e is the op-amp's own
    error in series with its input.
    """
    g1, g2, g3 = 1 / network.r1, 1 / network.r2, 1 / network.r3
    c1, c2 = network.c1, network.c2
    wu = opamp.unity_omega
    w2 = 2 * math.pi * opamp.second_hz
    a = np.array([
        [-(g1 + g2 + g3) / c1, g3 / c1, 0.0, -g2 / c1],
        [g3 / c2, -g3 / c2, -w2, w2],
        [0.0, wu, 0.0, -wu / opamp.gain],
        [0.0, 0.0, w2, -w2],
    ])
    b = np.array([[g1 / c1, 0.0], [0.0, 0.0], [0.0, wu], [0.0, 0.0]])
    return a, b


@dataclass(frozen=True)
class Loop:
    """The filter's closed loop, vo(s) = H_drive(s) u(s) + H_error(s) e(s), as shared poles and residues.

    u is the drive dp - dn, and e an error in series with the op-amp's input, which carries the
    op-amp's excess input and its slew limit. Each H is its constant plus sum_i r_i / (s - p_i).
    """

    poles: np.ndarray             # rad/s, conjugate pairs together
    drive: np.ndarray
    error: np.ndarray
    drive_constant: float = 0.0
    error_constant: float = 0.0

    def __post_init__(self):
        poles = np.asarray(self.poles, dtype=complex)
        if poles.ndim != 1 or poles.size == 0 or not np.all(np.isfinite(poles)):
            raise MeasurementError("the loop's poles are missing or not finite")
        if np.any(poles.real >= 0):
            raise MeasurementError("the loop has a pole that is not stable")
        for name in ("drive", "error"):
            residues = np.asarray(getattr(self, name), dtype=complex)
            if residues.shape != poles.shape or not np.all(np.isfinite(residues)):
                raise MeasurementError(f"the loop's {name} residues do not fit its poles")
            object.__setattr__(self, name, residues)
        object.__setattr__(self, "poles", poles)

    @classmethod
    def of_circuit(cls, network, opamp):
        """The MFB half circuit around the two-pole op-amp, in modal form."""
        a, b = _state_space(network, opamp)
        poles, vectors = np.linalg.eig(a)
        inputs = np.linalg.solve(vectors, b)
        output = vectors[3]
        return cls(poles, output * inputs[:, 0], output * inputs[:, 1])

    @classmethod
    def fitted(cls, fit):
        """From a rational fit of the drive and error responses (bouts.rational)."""
        return cls(fit.poles, fit.residues[0], fit.residues[1], float(fit.constants[0].real),
                   float(fit.constants[1].real))

    def response(self, frequency):
        """H_drive and H_error at the given frequencies (Hz)."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        modes = 1 / (s[:, None] - self.poles[None, :])
        return modes @ self.drive + self.drive_constant, modes @ self.error + self.error_constant


def _periodic_solver(loop, step, length):
    """Periodic steady state of the loop with its inputs held over each of length steps, and impulses.

    Each mode x' = p x + r u steps exactly as x[m+1] = f (x[m] + r a[m]) + r g u[m], f = exp(p step),
    g = (f - 1)/p, for an impulse of area a at the start of the step. The returned function takes the
    held drive, the impulse areas on the drive and the held error, and gives vo at the start of every
    step, before that step's impulse.
    """
    factor = np.exp(loop.poles * step)
    gain = np.expm1(loop.poles * step) / loop.poles
    z = np.exp(2j * math.pi * np.arange(length // 2 + 1) / length)
    modes = 1 / (z[:, None] - factor[None, :])
    held_drive = modes @ (loop.drive * gain) + loop.drive_constant
    kicked = modes @ (loop.drive * factor)
    held_error = modes @ (loop.error * gain) + loop.error_constant

    def respond(drive, impulses, error):
        spectrum = held_drive * np.fft.rfft(drive) + kicked * np.fft.rfft(impulses) + held_error * np.fft.rfft(error)
        return np.fft.irfft(spectrum, length)

    return respond


def filter_output(held, impulses, step, loop, opamp):
    """Output of the op-amp at the start of every step, in the periodic steady state.

    The op-amp's excess input and its slew limit act as the error e, found by iteration. The slew
    limit clips the output's rate over each step, and the rate that it takes away is put back as the
    input error that the op-amp's gain-bandwidth turns into that rate.
    """
    held = check.samples("held drive", held, minimum=4)
    impulses = check.samples("edge areas", impulses, minimum=4)
    if held.size != impulses.size:
        raise MeasurementError("held drive and edge areas differ in length")
    step = check.number("step", step, positive=True)
    wu = opamp.unity_omega
    respond = _periodic_solver(loop, step, held.size)

    # The loop is linear in its inputs, so the drive's own response is found once
    silent = np.zeros(held.size)
    driven = respond(held, impulses, silent)
    error = slewing = silent
    for iteration in range(MAX_ITERATIONS):
        vo = driven + respond(silent, silent, error)
        if vo.min() < opamp.swing[0] or vo.max() > opamp.swing[1]:
            raise MeasurementError(
                f"the output swings from {vo.min():.4f} to {vo.max():.4f} V, outside the op-amp's "
                f"characterised range {opamp.swing[0]:.4f} to {opamp.swing[1]:.4f} V")

        # Slew: the rate that the output would have without the slewing part of the error
        free = (np.roll(vo, -1) - vo) / step - wu * slewing
        slewing = (np.clip(free, -opamp.slew, opamp.slew) - free) / wu
        updated = slewing - opamp.excess(vo)

        change = float(np.max(np.abs(updated - error)))
        error = updated
        if change < TOLERANCE:
            return vo, iteration + 1
    raise MeasurementError(f"the op-amp error did not settle in {MAX_ITERATIONS} iterations "
                           f"(last change {change:.3g} V)")


# NOISE

@dataclass(frozen=True)
class Noise:
    """One-sided output noise density (V^2/Hz) against frequency, as .noise gives it."""

    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        frequency = check.times("noise frequency", self.frequency, minimum=2)
        density = check.samples("noise density", self.density, minimum=2)
        if frequency.size != density.size:
            raise MeasurementError("noise frequency and density differ in length")
        if frequency[0] <= 0 or np.any(density < 0):
            raise MeasurementError("noise frequencies must be positive and densities not negative")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "density", density)

    def at(self, frequency):
        """Log-log interpolation, held flat beyond the analysed range."""
        frequency = np.clip(frequency, self.frequency[0], self.frequency[-1])
        logs = np.interp(np.log(frequency), np.log(self.frequency), np.log(np.maximum(self.density, 1e-40)))
        return np.exp(logs)


def noise_sequence(noise, size, rate, seed):
    """Seeded Gaussian sequence at rate whose one-sided density follows noise."""
    size = check.integer("size", size, minimum=4)
    rate = check.number("rate", rate, positive=True)
    generator = np.random.default_rng(seed)
    white = np.fft.rfft(generator.standard_normal(size))
    frequency = np.arange(white.size) * rate / size
    shaped = white * np.sqrt(noise.at(np.maximum(frequency, frequency[1])) * rate / 2)
    shaped[0] = 0.0
    return np.fft.irfft(shaped, size)


# ADC

def adc_sfdr(midbit, tone_bin, decimation=ADC_DECIMATION, band_hz=BAND_HZ, bit_period=spectrum.BIT_PERIOD):
    """SFDR of the ADC's samples, one every decimation bits in the middle of a bit, at its worst phase."""
    return spectrum.worst_phase_sfdr(midbit, tone_bin, decimation, band_hz, 1 / bit_period)


# WHOLE MODEL

@dataclass
class Result:
    output: np.ndarray          # vo at every substep
    midbit: np.ndarray          # vo in the middle of every bit, noise included
    substeps: int
    iterations: int
    sfdr_dbc: float
    worst_phase: int
    phase_sfdr_dbc: list
    tone: float
    harmonics_dbc: dict


def run(bits, tone_bin, driver, loop, opamp, noise=None, seed=0, substeps=4,
        bit_period=spectrum.BIT_PERIOD):
    """The pattern through the driver, the filter and the op-amp, then sampled as the ADC does.

    tone_bin counts cycles in one pattern period, so the ADC's samples hold it on the same bin.
    """
    bits = check.bits(bits, minimum=2 * ADC_DECIMATION)
    substeps = check.integer("substeps", substeps, minimum=2)
    if substeps % 2:
        raise MeasurementError("substeps must be even, so that one falls in the middle of a bit")
    if bits.size % ADC_DECIMATION:
        raise MeasurementError(f"{bits.size} bits do not hold a whole number of ADC samples")

    held, impulses = driver_input(bits, driver, substeps)
    output, iterations = filter_output(held, impulses, bit_period / substeps, loop, opamp)
    midbit = output[substeps // 2 :: substeps].copy()
    if noise is not None:
        midbit += noise_sequence(noise, bits.size, 1 / bit_period, seed)

    sfdr, phase, phases = adc_sfdr(midbit, tone_bin, bit_period=bit_period)
    levels, _ = spectrum.harmonics_dbc(output, tone_bin)
    return Result(output, midbit, substeps, iterations, sfdr, phase, phases,
                  spectrum.tone(output, tone_bin), levels)
