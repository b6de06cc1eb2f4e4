import math
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from bouts import model, pattern, pulse, rational, spectrum
from bouts.model import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LONG = ROOT / "build" / "patterns" / "long_1v32.pat"
SHORT = ROOT / "build" / "patterns" / "short_1v20.pat"
T = spectrum.BIT_PERIOD


def long_pattern():
    if not LONG.is_file():
        pytest.fail(f"{LONG} is missing: run make patterns")
    return pattern.load(LONG)


def short_pattern():
    if not SHORT.is_file():
        pytest.fail(f"{SHORT} is missing: run make patterns")
    return pattern.load(SHORT)


def ideal_loop(corner_hz):
    return model.Loop.of_circuit(model.Network.butterworth(corner_hz), model.OpAmp.ideal())


def direct_midbit(bits, corner_hz, vdd, points_per_bit=32):
    """NRZ pattern on a fine grid through the Butterworth response by FFT, read in the middle of each bit."""
    fine = np.repeat(2.0 * np.asarray(bits, dtype=float) - 1.0, points_per_bit) * vdd
    step = T / points_per_bit
    frequency = np.fft.rfftfreq(fine.size, step)
    ratio = 1j * frequency / corner_hz
    butterworth = 1 / (1 + math.sqrt(2) * ratio + ratio**2)
    # Each fine sample holds for one step, so the grid carries that step's hold response
    hold = np.sinc(frequency * step) * np.exp(-1j * math.pi * frequency * step)
    output = np.fft.irfft(np.fft.rfft(fine) * butterworth * hold, fine.size)
    return output[points_per_bit // 2 :: points_per_bit]


# KNOWN ANSWERS

def test_ideal_terms_give_the_direct_floor_at_every_phase():
    tone = long_pattern()
    vdd, corner = 1.32, 1.19e6
    result = model.run(tone.bits, tone.tone_bin, model.Driver.ideal(vdd), ideal_loop(corner),
                       model.OpAmp.ideal(), substeps=2)
    _, _, direct = spectrum.worst_phase_sfdr(direct_midbit(tone.bits, corner, vdd), tone.tone_bin)
    assert len(result.phase_sfdr_dbc) == 8
    assert np.abs(np.array(result.phase_sfdr_dbc) - np.array(direct)).max() < 0.5
    assert result.sfdr_dbc == pytest.approx(min(direct), abs=0.5)
    assert result.tone == pytest.approx(0.5, rel=2e-3)


def test_ideal_terms_match_the_exact_midbit_samples():
    tone = short_pattern()
    network = model.Network.butterworth(1e6)
    result = model.run(tone.bits, tone.tone_bin, model.Driver.ideal(1.2), ideal_loop(1e6), model.OpAmp.ideal(),
                       substeps=4)
    exact = spectrum.ideal_midbit_samples(tone.bits, network.corner_hz, vdd=1.2)
    assert np.abs(result.midbit - exact).max() < 2e-6


def test_network_corner_is_the_butterworth_one():
    assert model.Network.butterworth(4e6, 10e3).corner_hz == pytest.approx(4e6, rel=1e-9)
    assert model.Network(20e3, 20e3, 10e3, 22.5e-12, 5.627e-12).corner_hz == pytest.approx(1.0e6, rel=2e-3)


def flat_filter_output(excess, amplitude=0.5, cycles=5, steps=4096):
    """A sine through a network whose corner lies far above it, so only the op-amp's error distorts."""
    drive = amplitude * np.sin(2 * math.pi * cycles * np.arange(steps) / steps)
    opamp = model.OpAmp(1e9, 1e3, 1e15, math.inf, excess)
    loop = model.Loop.of_circuit(model.Network.butterworth(200e6), opamp)
    output, _ = model.filter_output(drive, np.zeros(steps), T / 4, loop, opamp)
    return spectrum.harmonics_dbc(output, cycles)[0]


def test_cubic_op_amp_error_gives_its_third_harmonic():
    # vo = u - 2 k3 vo^3 with R1 = R2, so hd3 = k3 A^2 / 2
    levels = flat_filter_output(Polynomial([0, 0, 0, 1e-3]))
    assert levels[3] == pytest.approx(20 * math.log10(1e-3 * 0.25 / 2), abs=0.1)
    assert levels[2] < -150


def test_square_op_amp_error_gives_its_second_harmonic():
    # vo = u - 2 k2 vo^2, so hd2 = k2 A
    levels = flat_filter_output(Polynomial([0, 0, 1e-4]))
    assert levels[2] == pytest.approx(20 * math.log10(1e-4 * 0.5), abs=0.1)


def test_compressive_cubic_lowers_the_tone_and_adds_a_third_in_phase():
    # vo = u - 2 k3 vo^3: with u = A sin wt the tone falls to A (1 - 3 k3 A^2 / 2) and the third
    # harmonic is +k3 A^3 / 2 sin 3wt, so a sign slip in the op-amp's error shows in both
    cycles, steps, amplitude, k3 = 5, 4096, 0.5, 1e-3
    drive = amplitude * np.sin(2 * math.pi * cycles * np.arange(steps) / steps)
    lines = {}
    for sign in (0, 1, -1):
        opamp = model.OpAmp(1e9, 1e3, 1e15, math.inf, Polynomial([0, 0, 0, sign * k3]))
        loop = model.Loop.of_circuit(model.Network.butterworth(200e6), opamp)
        output, _ = model.filter_output(drive, np.zeros(steps), T / 4, loop, opamp)
        lines[sign] = np.fft.rfft(output) / steps * 2
    for sign in (1, -1):
        tone, third = lines[sign][cycles], lines[sign][3 * cycles]
        assert abs(tone) / abs(lines[0][cycles]) == pytest.approx(1 - sign * 1.5 * k3 * amplitude**2, abs=1e-6)
        # For a sine and its third harmonic, -third / tone^3 times the tone's amplitude cubed is
        # the harmonic's signed amplitude
        assert -(third / tone**3).real * abs(tone) ** 3 == pytest.approx(sign * k3 * amplitude**3 / 2, rel=0.01)


def test_fitted_loop_plays_like_the_circuit_it_was_sampled_from():
    tone = short_pattern()
    opamp = model.OpAmp(220.0, 110e3, 22e6, math.inf, Polynomial([0, 0, 0, 3e-4]))
    circuit = model.Loop.of_circuit(model.Network.butterworth(1e6), opamp)
    frequency = np.logspace(1, 10, 181)
    fit = rational.fit(frequency, np.vstack(circuit.response(frequency)), 8)
    fitted = model.Loop.fitted(fit)
    direct = model.run(tone.bits, tone.tone_bin, model.Driver.ideal(1.2), circuit, opamp, substeps=4)
    played = model.run(tone.bits, tone.tone_bin, model.Driver.ideal(1.2), fitted, opamp, substeps=4)
    assert np.abs(played.output - direct.output).max() < 1e-5
    assert played.harmonics_dbc[3] == pytest.approx(direct.harmonics_dbc[3], abs=0.05)


def test_unstable_loop_is_refused():
    with pytest.raises(MeasurementError, match="stable"):
        model.Loop(np.array([1e6 + 0j]), np.array([1e6 + 0j]), np.array([1.0 + 0j]))


def test_slew_limit_distorts_a_fast_output():
    # 9.5 MHz at 0.5 V peak needs 30 V/us. The op-amp has 100 MHz of gain-bandwidth, since an ideal
    # one would hide its input error in rounding.
    drive = 0.5 * np.sin(2 * math.pi * 61 * np.arange(4096) / 4096)
    rate = 0.5 * 2 * math.pi * 61 / (4096 * T / 4)
    network = model.Network.butterworth(200e6)
    levels = {}
    for slew in (math.inf, 0.8 * rate):
        opamp = model.OpAmp(1e4, 1e4, 1e9, slew)
        output, _ = model.filter_output(drive, np.zeros(4096), T / 4, model.Loop.of_circuit(network, opamp), opamp)
        levels[slew] = spectrum.harmonics_dbc(output, 61)[0][3]
        # The clip holds at the start of each step, so the rate may pass it a little in between
        assert np.abs(np.diff(output)).max() / (T / 4) < 1.1 * min(slew, rate)
    assert levels[math.inf] < -100
    assert levels[0.8 * rate] > -40


# DRIVER EDGES

def edge_driver(rise_p, fall_p, rise_n, fall_n, vdd=1.2):
    return model.Driver(vdd, 0.0, vdd, 0.0, rise_p, fall_p, rise_n, fall_n)


def test_driver_areas_give_the_lone_pulse_asymmetry():
    bits = "0" * 32 + "1" + "0" * 32 + "1" * 32 + "0" + "1" * 32
    driver = edge_driver(140e-12, 165e-12, 150e-12, 160e-12)
    substeps = 64
    held, impulses = model.driver_input(bits, driver, substeps)
    step = T / substeps
    waveform = held + impulses / step
    time = np.arange(waveform.size) * step
    measured = pulse.area_asymmetry_pct(time, waveform, 32, 97, T)
    assert measured == pytest.approx(100 * driver.asymmetry / T, rel=0.02)
    assert driver.asymmetry == pytest.approx(15e-12)


def hd2(driver):
    tone = short_pattern()
    return model.run(tone.bits, tone.tone_bin, driver, ideal_loop(1e6), model.OpAmp.ideal(),
                     substeps=2).harmonics_dbc[2]


def test_swapped_edge_shows_as_second_harmonic():
    matched = hd2(edge_driver(140e-12, 160e-12, 140e-12, 160e-12))
    swapped = hd2(edge_driver(160e-12, 140e-12, 140e-12, 160e-12))
    assert swapped > -70
    assert swapped > matched + 20


def test_second_harmonic_follows_the_asymmetry():
    single = hd2(edge_driver(150e-12, 160e-12, 150e-12, 150e-12))
    double = hd2(edge_driver(150e-12, 170e-12, 150e-12, 150e-12))
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.3)


def test_common_delay_moves_no_harmonic():
    late = hd2(edge_driver(200e-12, 200e-12, 200e-12, 200e-12))
    assert late == pytest.approx(hd2(model.Driver.ideal(1.2)), abs=0.05)


# WORST PHASE

@pytest.mark.parametrize("first, second, worst", [(2, 6, 2), (6, 2, 6)])
def test_worst_phase_is_the_largest_spur_in_either_order(first, second, worst):
    size = 8 * 1024
    index = np.arange(size)
    midbit = 0.5 * np.sin(2 * math.pi * 13 * index / size)
    midbit[first::8] += 1e-3 * np.sin(2 * math.pi * 100 * np.arange(1024) / 1024)
    midbit[second::8] += 1e-4 * np.sin(2 * math.pi * 100 * np.arange(1024) / 1024)
    sfdr, phase, phases = model.adc_sfdr(midbit, 13)
    assert phase == worst
    assert sfdr == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.01)
    assert phases[second] == pytest.approx(20 * math.log10(0.5 / 1e-4), abs=0.01)


# NOISE

def test_noise_sequence_has_the_density_it_was_given():
    noise = model.Noise(np.array([1e3, 1e9]), np.array([1e-16, 1e-16]))
    sequence = model.noise_sequence(noise, 2**16, 160e6, seed=3)
    assert np.std(sequence) == pytest.approx(math.sqrt(1e-16 * 80e6), rel=0.02)
    assert np.array_equal(sequence, model.noise_sequence(noise, 2**16, 160e6, seed=3))


# REFUSED INPUTS

def test_garbled_bits_are_refused():
    with pytest.raises(MeasurementError):
        model.run("0110" * 4 + "2" + "0" * 15, 3, model.Driver.ideal(1.2), ideal_loop(1e6), model.OpAmp.ideal())


def test_missing_bits_are_refused():
    with pytest.raises(MeasurementError):
        model.run(None, 3, model.Driver.ideal(1.2), ideal_loop(1e6), model.OpAmp.ideal())


@pytest.mark.parametrize("values", [(1.2, 0.0, 1.2, float("nan")), (0.0, 1.2, 1.2, 0.0), ("high", 0.0, 1.2, 0.0)])
def test_garbled_driver_levels_are_refused(values):
    with pytest.raises(MeasurementError):
        model.Driver(*values)


def test_garbled_noise_is_refused():
    with pytest.raises(MeasurementError):
        model.Noise(np.array([1e3, 1e6]), np.array([1e-16, float("nan")]))


def test_output_beyond_the_characterised_swing_is_refused():
    tone = short_pattern()
    opamp = model.OpAmp(1e9, 1e3, 1e15, math.inf, Polynomial([0.0]), (-0.3, 0.3))
    with pytest.raises(MeasurementError, match="outside"):
        model.run(tone.bits, tone.tone_bin, model.Driver.ideal(1.2), ideal_loop(1e6), opamp)
