import math

import numpy as np
import pytest

from bouts import rational
from bouts.rational import MeasurementError

FREQUENCY = np.logspace(1, 10, 181)


def known_responses(frequency):
    """Two responses of one fourth-order system: a resonance at 1 MHz and two real poles."""
    s = 2j * math.pi * frequency
    pair = 2 * math.pi * 1e6 * complex(-0.3, 1.0)
    first = 2e6 / (s - pair) + np.conj(2e6) / (s - np.conj(pair)) + 5e7 / (s + 2 * math.pi * 30e6)
    second = -1e5 / (s - pair) - 1e5 / (s - np.conj(pair)) + 1e9 / (s + 2 * math.pi * 300e6) + 0.07
    return np.vstack([first, second])


def test_known_system_comes_back():
    responses = known_responses(FREQUENCY)
    fit = rational.fit(FREQUENCY, responses, 4)
    assert np.abs(fit(FREQUENCY) / responses - 1).max() < 1e-6
    poles = np.sort_complex(fit.poles)
    expected = np.sort_complex(np.array([-2 * math.pi * 300e6, -2 * math.pi * 30e6,
                                         2 * math.pi * 1e6 * complex(-0.3, -1.0), 2 * math.pi * 1e6 * complex(-0.3, 1.0)]))
    assert np.allclose(poles, expected, rtol=1e-6)
    assert fit.constants[1].real == pytest.approx(0.07, rel=1e-6)


def test_every_pole_is_stable_and_paired():
    fit = rational.fit(FREQUENCY, known_responses(FREQUENCY), 8)
    assert np.all(fit.poles.real < 0)
    complex_poles = fit.poles[fit.poles.imag != 0]
    assert np.allclose(np.sort_complex(complex_poles), np.sort_complex(np.conj(complex_poles)))


def test_response_with_a_hole_is_refused():
    responses = known_responses(FREQUENCY)
    responses[0, 20] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        rational.fit(FREQUENCY, responses, 4)


def test_frequencies_out_of_order_are_refused():
    with pytest.raises(MeasurementError, match="increasing"):
        rational.fit(FREQUENCY[::-1], known_responses(FREQUENCY), 4)


def test_lengths_that_differ_are_refused():
    with pytest.raises(MeasurementError, match="points"):
        rational.fit(FREQUENCY[:-1], known_responses(FREQUENCY), 4)


@pytest.mark.parametrize("order", [3, 0, 400])
def test_unusable_order_is_refused(order):
    with pytest.raises(MeasurementError):
        rational.fit(FREQUENCY, known_responses(FREQUENCY), order)
