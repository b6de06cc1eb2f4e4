import math

import numpy as np
import pytest
from scipy import signal

from bouts import spectrum
from bouts.spectrum import MeasurementError


def sine(n, tone_bin, amplitude, phase=0.0):
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(n) / n + phase)


# RESAMPLE

def test_resample_ramp_is_exact():
    t = np.linspace(0, 1e-6, 101)
    values = spectrum.resample(t, 3e6 * t + 0.25, 0.2e-6, 0.5e-6, 5)
    assert values == pytest.approx([0.85, 1.15, 1.45, 1.75, 2.05], abs=1e-12)


def test_resample_keeps_tone_of_fine_transient():
    t = np.linspace(0, 3e-6, 30001)
    v = 0.4 * np.sin(2 * math.pi * 2e6 * (t - 1e-6))
    values = spectrum.resample(t, v, 1e-6, 1e-6, 64)
    assert spectrum.tone(values, 2) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("start, period", [(-0.1e-6, 0.5e-6), (0.6e-6, 0.5e-6)])
def test_resample_refuses_window_outside(start, period):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside"):
        spectrum.resample(t, t, start, period, 8)


@pytest.mark.parametrize(
    "t, v, fault",
    [
        ([], [], "empty"),
        ([0.0, 2.0, 1.0, 3.0], [0, 1, 2, 3], "increasing"),
        ([0.0, 1.0, 1.0, 3.0], [0, 1, 2, 3], "increasing"),
        ([0.0, 1.0, 2.0, 3.0], [0, np.nan, 2, 3], "finite"),
        ([0.0, 1.0, 2.0, 3.0], [0, 1, 2], "points"),
        (None, [0, 1, 2, 3], "missing"),
    ],
)
def test_resample_refuses_bad_input(t, v, fault):
    with pytest.raises(MeasurementError, match=fault):
        spectrum.resample(t, v, 0.0, 1.0, 4)


# TONE AND HARMONICS

def test_tone_amplitude_and_phase_independence():
    values = sine(256, 7, 0.37, phase=1.1) + 0.2
    assert spectrum.tone(values, 7) == pytest.approx(0.37, rel=1e-12)
    assert spectrum.tone(values, 8) < 1e-12


def test_tone_refuses_bin_above_nyquist_and_garbage():
    with pytest.raises(MeasurementError, match="Nyquist"):
        spectrum.tone(sine(64, 3, 1.0), 32)
    with pytest.raises(MeasurementError, match="finite"):
        spectrum.tone([0.0, 1.0, np.inf, 0.0, 1.0], 1)
    with pytest.raises(MeasurementError, match="integer"):
        spectrum.tone(sine(64, 3, 1.0), 3.0)


@pytest.mark.parametrize("second, third, worst_order", [(0.01, 0.001, 2), (0.001, 0.01, 3)])
def test_harmonics_levels_and_worst(second, third, worst_order):
    values = sine(512, 5, 1.0) + sine(512, 10, second, 0.3) + sine(512, 15, third, 2.0) + sine(512, 20, 1e-5)
    levels, worst = spectrum.harmonics_dbc(values, 5)
    assert levels[2] == pytest.approx(20 * math.log10(second), abs=1e-6)
    assert levels[3] == pytest.approx(20 * math.log10(third), abs=1e-6)
    assert levels[4] == pytest.approx(-100, abs=1e-6)
    assert levels[5] < -250
    assert worst == pytest.approx(-40, abs=1e-6)
    assert levels[worst_order] == worst


def test_harmonics_refuse_harmonic_above_nyquist():
    with pytest.raises(MeasurementError, match="harmonic 5"):
        spectrum.harmonics_dbc(sine(64, 7, 1.0), 7)


# SFDR

@pytest.mark.parametrize("near, far", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_counts_only_the_band(near, far):
    fs = 20e6
    samples = 0.5 + sine(256, 3, 1.0) + sine(256, 50, near) + sine(256, 120, far)
    inside = spectrum.sfdr_dbc(samples, 3, fs, 5e6)
    whole = spectrum.sfdr_dbc(samples, 3, fs, 10e6)
    assert inside == pytest.approx(-20 * math.log10(near), abs=1e-6)
    assert whole == pytest.approx(-20 * math.log10(max(near, far)), abs=1e-6)


def test_sfdr_refuses_tone_outside_band():
    with pytest.raises(MeasurementError, match="above the band"):
        spectrum.sfdr_dbc(sine(256, 100, 1.0), 100, 20e6, 5e6)


@pytest.mark.parametrize("bad_phase", [5, 2])
def test_worst_phase_sfdr_finds_the_phase(bad_phase):
    frames = 256
    samples = np.empty(8 * frames)
    for phase in range(8):
        spur = 1e-2 if phase == bad_phase else 1e-4 * (1 + phase)
        samples[phase::8] = sine(frames, 3, 1.0, 0.1 * phase) + sine(frames, 40, spur)
    worst, phase, results = spectrum.worst_phase_sfdr(samples, 3)
    assert phase == bad_phase
    assert worst == pytest.approx(40, abs=1e-6)
    assert len(results) == 8
    assert sorted(results)[1] == pytest.approx(-20 * math.log10(8e-4), abs=1e-6)


def test_worst_phase_sfdr_refuses_partial_frame():
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.worst_phase_sfdr(np.ones(8 * 64 + 3), 3)


# IDEAL FILTER

def test_ideal_tone_of_square_wave():
    vdd = 1.2
    slow = "1" * 32 + "0" * 32
    fast = "1100" * 16
    assert spectrum.ideal_tone(slow, 1, vdd, 1e15) == pytest.approx(4 * vdd / math.pi, rel=1e-9)
    # At a quarter of the bit rate the hold's sinc is 0.90, so a missing sinc shows.
    assert spectrum.ideal_tone(fast, 16, vdd, 1e15) == pytest.approx(4 * vdd / math.pi, rel=1e-9)
    tone_hz = 16 / (64 * spectrum.BIT_PERIOD)
    assert spectrum.ideal_tone(fast, 16, vdd, tone_hz) == pytest.approx(4 * vdd / math.pi / math.sqrt(2), rel=1e-9)


def test_ideal_tone_refuses_bad_bits():
    with pytest.raises(MeasurementError, match="0 or 1"):
        spectrum.ideal_tone("10201101", 1, 1.2, 1e6)
    with pytest.raises(MeasurementError, match="vdd"):
        spectrum.ideal_tone("10101101", 1, math.nan, 1e6)


def test_ideal_midbit_samples_match_a_fine_simulation():
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0] * 2)
    corner = 8e6
    steps = 8
    omega = 2 * math.pi * corner
    a, b, c, d, _ = signal.cont2discrete(
        signal.tf2ss([omega**2], [1, math.sqrt(2) * omega, omega**2]), spectrum.BIT_PERIOD / steps
    )
    levels = np.repeat(np.tile(2.0 * bits - 1, 40), steps)
    state = np.zeros(2)
    output = np.empty(levels.size)
    for index, level in enumerate(levels):
        output[index] = (c @ state).item() + d.item() * level
        state = a @ state + b[:, 0] * level
    last = output[-bits.size * steps :][steps // 2 :: steps]

    assert spectrum.ideal_midbit_samples(bits, corner, vdd=1.3) == pytest.approx(1.3 * last, abs=1e-9)
