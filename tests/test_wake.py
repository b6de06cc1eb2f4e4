import math

import numpy as np
import pytest

from bouts import wake
from bouts.wake import MeasurementError

RELEASE = 1.5e-6
SAMPLE = 50e-9
FINAL = 0.012


def transient(shape, stop=6e-6, step=0.5e-9):
    t = np.arange(0, stop + step / 2, step)
    after = np.clip(t - RELEASE, 0, None)
    v = np.where(t < RELEASE, 0.3, FINAL + shape(after))
    return t, v


def exponential(after):
    return 0.2 * np.exp(-after / 100e-9)


def ringing(after):
    # A fast step and a 30 MHz ring that outlasts it. The ring peaks at every sampling instant.
    return 0.1 * np.exp(-after / 20e-9) + 0.02 * np.exp(-after / 400e-9) * np.cos(2 * math.pi * 30e6 * after)


def instants(t, offset):
    return np.arange(RELEASE + offset, t[-1], SAMPLE)


def test_adc_samples_interpolate():
    t = np.linspace(0, 1e-6, 11)
    values = wake.adc_samples(t, 2e6 * t, [0.05e-6, 0.5e-6, 1e-6])
    assert values == pytest.approx([0.1, 1.0, 2.0], abs=1e-12)


def test_adc_samples_refuse_instants_outside_the_run():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside"):
        wake.adc_samples(t, t, [0.5e-6, 1.2e-6])


def test_wake_of_exponential_settling():
    # 0.2 V decaying with 100 ns reaches 5 mV after 100 ns * ln 40 = 368.9 ns, and the next
    # sample after release + 25 ns + k * 50 ns is at 375 ns.
    t, v = transient(exponential)
    times = instants(t, 25e-9)
    samples = wake.adc_samples(t, v, times)
    assert wake.wake_time(times, samples, RELEASE) == pytest.approx(375e-9, abs=1e-12)
    assert wake.wake_time(times, samples, RELEASE, tolerance=2.5e-3) == pytest.approx(475e-9, abs=1e-12)


def test_wake_catches_a_ring_that_an_average_hides():
    # The ring stays above 5 mV until 400 ns * ln 4 = 554.5 ns, so the sample at 600 ns is the first settled one.
    t, v = transient(ringing)
    times = instants(t, 0.0)
    samples = wake.adc_samples(t, v, times)
    assert wake.wake_time(times, samples, RELEASE) == pytest.approx(600e-9, abs=1e-12)

    window = int(round(50e-9 / (t[1] - t[0])))
    average = np.convolve(v, np.ones(window) / window)[: t.size]
    averaged = wake.wake_time(times, wake.adc_samples(t, average, times), RELEASE)
    assert averaged < 200e-9


def test_wake_ignores_samples_before_release():
    t, v = transient(exponential)
    times = np.arange(25e-9, t[-1], SAMPLE)
    samples = wake.adc_samples(t, v, times)
    assert wake.wake_time(times, samples, RELEASE) == pytest.approx(375e-9, abs=1e-12)


def test_wake_refuses_short_runs():
    t, v = transient(exponential, stop=RELEASE + 0.45e-6)
    times = instants(t, 25e-9)
    samples = wake.adc_samples(t, v, times)
    with pytest.raises(MeasurementError, match="samples after release"):
        wake.wake_time(times, samples, RELEASE)

    t, v = transient(exponential, stop=RELEASE + 0.8e-6)
    times = instants(t, 25e-9)
    samples = wake.adc_samples(t, v, times)
    with pytest.raises(MeasurementError, match="too short"):
        wake.wake_time(times, samples, RELEASE)

    t, v = transient(exponential)
    times = instants(t, 25e-9)
    samples = wake.adc_samples(t, v, times)
    with pytest.raises(MeasurementError, match="shorter than"):
        wake.wake_time(times, samples, RELEASE, min_run=5e-6)


@pytest.mark.parametrize(
    "times, samples, fault",
    [
        ([], [], "empty"),
        (np.arange(20.0), np.r_[np.zeros(19), np.nan], "finite"),
        (np.r_[np.arange(10.0), np.arange(10.0)], np.zeros(20), "increasing"),
        (np.arange(20.0), np.zeros(19), "19 samples"),
    ],
)
def test_wake_refuses_bad_input(times, samples, fault):
    with pytest.raises(MeasurementError, match=fault):
        wake.wake_time(times, samples, 0.0)
