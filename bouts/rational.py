import math
from dataclasses import dataclass

import numpy as np

from bouts import _validate as check
from bouts._validate import MeasurementError

__all__ = ["MeasurementError", "Rational", "fit", "weights"]

ITERATIONS = 30
FLOOR = 1e-6                   # of a response's peak, below which its error counts as absolute
SCALE = 2 * math.pi * 1e6      # rad/s, keeps the least-squares columns near one


@dataclass(frozen=True)
class Rational:
    """H_m(s) = d_m + sum_i residues[m, i] / (s - poles[i]), the poles shared and in conjugate pairs."""

    poles: np.ndarray         # rad/s
    residues: np.ndarray      # one row a response
    constants: np.ndarray

    def __call__(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.constants[:, None] + self.residues @ (1 / (s[None, :] - self.poles[:, None]))


def _pairs(poles):
    """Each real pole alone, each complex pole with its conjugate after it, upper one first."""
    ordered = []
    for pole in poles:
        if abs(pole.imag) <= 1e-9 * abs(pole):
            ordered.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            ordered += [pole, pole.conjugate()]
    return np.array(ordered)


def _basis(s, poles):
    """Real basis: 1/(s - a) for a real pole, and 1/(s - a) + 1/(s - a*), j/(s - a) - j/(s - a*) for a pair."""
    columns = np.empty((s.size, poles.size), dtype=complex)
    index = 0
    while index < poles.size:
        pole = poles[index]
        if pole.imag == 0:
            columns[:, index] = 1 / (s - pole)
            index += 1
        else:
            first, second = 1 / (s - pole), 1 / (s - pole.conjugate())
            columns[:, index] = first + second
            columns[:, index + 1] = 1j * first - 1j * second
            index += 2
    return columns


def _complex_residues(poles, coefficients):
    """Back from the real basis to one residue a pole."""
    residues = np.empty(poles.size, dtype=complex)
    index = 0
    while index < poles.size:
        if poles[index].imag == 0:
            residues[index] = coefficients[index]
            index += 1
        else:
            real, imaginary = coefficients[index], coefficients[index + 1]
            residues[index] = real + 1j * imaginary
            residues[index + 1] = real - 1j * imaginary
            index += 2
    return residues


def _stacked(matrix, vector):
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


def _relocate(s, responses, weights, poles):
    """One pass of relaxed vector fitting: the zeros of the weighting function become the new poles."""
    count, order = responses.shape[0], poles.size
    basis = _basis(s, poles)
    full = np.hstack([basis, np.ones((s.size, 1))])
    rows = []
    for index in range(count):
        weight = weights[index][:, None]
        own = weight * full
        sigma = -weight * responses[index][:, None] * full
        matrix, _ = _stacked(np.hstack([own, sigma]), np.zeros(s.size))
        _, upper = np.linalg.qr(matrix)
        rows.append(upper[order + 1 :, order + 1 :])

    # The sum of the weighting function over the band is held at the sample count, so that the
    # trivial solution is excluded without fixing its constant
    system = np.vstack(rows)
    scale = np.sqrt(np.sum(np.abs(weights) ** 2) / s.size)
    normal = scale * np.sum(full.real, axis=0)
    system = np.vstack([system, normal[None, :]])
    target = np.zeros(system.shape[0])
    target[-1] = scale * s.size
    solution, *_ = np.linalg.lstsq(system, target, rcond=None)
    residues, constant = solution[:order], solution[order]
    if abs(constant) < 1e-8:
        constant = 1e-8 if constant >= 0 else -1e-8

    # Zeros of sigma(s) = constant + sum residues / (s - pole), from its real state-space form
    state = np.zeros((order, order))
    column = np.zeros(order)
    index = 0
    while index < order:
        pole = poles[index]
        if pole.imag == 0:
            state[index, index] = pole.real
            column[index] = 1.0
            index += 1
        else:
            state[index : index + 2, index : index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            column[index : index + 2] = [2.0, 0.0]
            index += 2
    zeros = np.linalg.eigvals(state - np.outer(column, residues) / constant)
    zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
    return _pairs(zeros)


def _residues(s, responses, weights, poles):
    basis = np.hstack([_basis(s, poles), np.ones((s.size, 1))])
    residues, constants = [], []
    for index in range(responses.shape[0]):
        weight = weights[index][:, None]
        matrix, vector = _stacked(weight * basis, weights[index] * responses[index])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        residues.append(_complex_residues(poles, solution[:-1]))
        constants.append(solution[-1])
    return np.array(residues), np.array(constants)


def weights(responses, floor=FLOOR):
    """Each point weighted by the inverse of its magnitude, so that the error is relative, down to
    floor times the response's peak, below which a partial-fraction sum cannot follow a steep
    roll-off in floating point."""
    magnitude = np.abs(responses)
    return 1 / np.maximum(magnitude, floor * magnitude.max(axis=1, keepdims=True))


def fit(frequency, responses, order, iterations=ITERATIONS):
    """Fit rational functions with common stable poles to sampled responses (vector fitting)."""
    frequency = check.times("fit frequency", frequency, minimum=4)
    if frequency[0] <= 0:
        raise MeasurementError("fit frequencies must be positive")
    responses = np.atleast_2d(np.asarray(responses, dtype=complex))
    if responses.shape[1] != frequency.size:
        raise MeasurementError(f"{responses.shape[1]} response points against {frequency.size} frequencies")
    if not np.all(np.isfinite(responses)) or np.any(responses == 0):
        raise MeasurementError("a fitted response holds a zero or a value that is not finite")
    order = check.integer("fit order", order, minimum=2)
    if order % 2 or order >= frequency.size:
        raise MeasurementError(f"fit order {order} must be even and below the {frequency.size} points")

    s = 2j * math.pi * frequency / SCALE
    weighting = weights(responses)

    # Start from lightly damped pairs spread evenly over the band in log frequency
    peaks = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), order // 2) * 2 * math.pi / SCALE
    poles = _pairs(np.concatenate([-peaks / 100 + 1j * peaks, -peaks / 100 - 1j * peaks]))
    for _ in range(iterations):
        poles = _relocate(s, responses, weighting, poles)

    residues, constants = _residues(s, responses, weighting, poles)
    return Rational(poles * SCALE, residues * SCALE, constants)
