import math

import numpy as np
import pytest
from scipy import signal

from bouts import encoder, pattern, spectrum


@pytest.fixture(scope="module")
def ntf():
    return encoder.design_ntf()


def test_ntf_zeros_at_dc(ntf):
    assert ntf.numerator == pytest.approx([1, -3, 3, -1], abs=0)
    assert np.polyval(ntf.numerator, 1.0) == 0
    assert len(ntf.poles) == 3


def test_ntf_poles_stable_and_causal(ntf):
    assert max(abs(pole) for pole in ntf.poles) < 1
    assert ntf.denominator[0] == 1
    assert np.poly(ntf.poles).real == pytest.approx(ntf.denominator, abs=1e-12)


def test_obg_realised_within_range(ntf):
    _, response = signal.freqz(ntf.numerator, ntf.denominator, worN=1 << 16, include_nyquist=True)
    peak = np.abs(response).max()
    assert 1.5 <= ntf.obg <= 1.7
    assert ntf.obg == pytest.approx(peak, abs=1e-9)
    assert ntf.obg == pytest.approx(encoder.OUT_OF_BAND_GAIN, abs=1e-9)


@pytest.mark.parametrize("target", [1.5, 1.7])
def test_obg_follows_target(target):
    assert encoder.design_ntf(obg=target).obg == pytest.approx(target, abs=1e-9)


@pytest.mark.parametrize("length, tone_bin, amplitude", [(2**11, 3, 0.5 / 1.08), (2**12, 13, 0.25)])
def test_tone_at_asked_amplitude(ntf, length, tone_bin, amplitude):
    bits = encoder.encode(length, tone_bin, amplitude, seed=3, ntf=ntf)
    level = spectrum.tone(2.0 * bits - 1, tone_bin)
    assert abs(20 * math.log10(level / amplitude)) < 0.1


def test_deterministic_for_a_seed(ntf):
    first = encoder.encode(2**11, 3, 0.4, seed=5, ntf=ntf)
    again = encoder.encode(2**11, 3, 0.4, seed=5)
    other = encoder.encode(2**11, 3, 0.4, seed=6, ntf=ntf)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert set(np.unique(first)) == {0, 1}


def test_noise_is_shaped_away_from_dc(ntf):
    bits = encoder.encode(2**12, 13, 0.4, seed=1, ntf=ntf)
    power = np.abs(np.fft.rfft(2.0 * bits - 1)) ** 2
    low = np.delete(power[1:64], 12).mean()
    high = power[1024:].mean()
    assert 10 * math.log10(high / low) > 40


@pytest.mark.parametrize("seeds", [range(6), range(5, -1, -1)])
def test_select_keeps_lowest_floor(seeds):
    selection = encoder.select(2**11, 3, 0.4, seeds)
    floors = {candidate.seed: candidate.floor_dbc for candidate in selection.candidates}
    assert len(set(floors.values())) == 6
    assert selection.chosen.floor_dbc == min(floors.values())
    assert np.array_equal(selection.bits, encoder.encode(2**11, 3, 0.4, selection.chosen.seed))


def test_select_honours_harmonic_limit():
    free = encoder.select(2**11, 3, 0.4, range(12))
    levels = sorted(candidate.harmonic_dbc for candidate in free.candidates)
    limit = levels[len(levels) // 2]
    limited = encoder.select(2**11, 3, 0.4, range(12), harmonic_limit=limit)
    allowed = [candidate for candidate in limited.candidates if candidate.harmonic_dbc < limit]
    assert limited.chosen.harmonic_dbc < limit
    assert limited.chosen.floor_dbc == min(candidate.floor_dbc for candidate in allowed)
    with pytest.raises(ValueError, match="harmonic limit"):
        encoder.select(2**11, 3, 0.4, range(3), harmonic_limit=-200)


def test_worst_phase_floor_is_the_worst_of_eight(ntf):
    bits = encoder.encode(2**11, 3, 0.5 / 1.2, seed=7, ntf=ntf)
    floor, phase = encoder.worst_phase_floor(bits, 3)
    samples = spectrum.ideal_midbit_samples(bits, 1.2e6)
    per_phase = [spectrum.sfdr_dbc(samples[k::8], 3, 20e6, 10e6) for k in range(8)]
    assert floor == pytest.approx(-min(per_phase))
    assert phase == int(np.argmin(per_phase))
    assert max(per_phase) - min(per_phase) > 0.1


@pytest.mark.parametrize(
    "arguments, fault",
    [
        ((3000, 3, 0.4), "length 3000 is not 2\\^n with n >= 11"),
        ((1024, 3, 0.4), "length 1024 is not 2\\^n with n >= 11"),
        ((2048.0, 3, 0.4), "length 2048.0 is not an integer"),
        ((2048, 9, 0.4), "prime"),
        ((2048, 1031, 0.4), "prime"),
        ((2048, 3, 1.2), "full scale"),
        ((2048, 3, 0.56), "above the modulator's stable input of 0.55 of full scale"),
        ((2048, 3, 0.0), "amplitude 0.0 is not positive"),
        ((2048, 3, math.nan), "amplitude nan is not positive"),
        ((2048, 3, 0.4, 1.5), "integer"),
    ],
)
def test_encode_refuses_bad_requests(arguments, fault):
    with pytest.raises(ValueError, match=fault):
        encoder.encode(*arguments)


def test_encoder_and_loader_share_the_minimum_length():
    assert pattern.MIN_LOG2_LENGTH == encoder.MIN_LOG2_LENGTH == 11
    assert encoder.encode(2**11, 3, 0.4).size == 2048


# STABLE INPUT
# A run is stable when its quantizer input stays below 8 (a stable loop peaks near 4 at most,
# an overloaded one runs away past 1e5), its tone is within 0.1 dB of the asked amplitude and
# its count of ones is within 2 of half the length.
def instability(length, tone_bin, amplitude, seed, ntf):
    bits, levels = encoder._run(length, tone_bin, amplitude, seed, ntf)
    faults = []
    peak = np.abs(levels).max()
    if not peak < 8:
        faults.append(f"quantizer input reaches {peak:.3g}")
    level = spectrum.tone(2.0 * bits - 1, tone_bin)
    error = 20 * math.log10(max(level, 1e-30) / amplitude)
    if not abs(error) < 0.1:
        faults.append(f"tone {error:+.3f} dB off")
    excess = abs(2 * int(bits.sum()) - length) // 2
    if excess > 2:
        faults.append(f"{excess} bits off half")
    return faults


@pytest.mark.parametrize(
    "length, tone_bin, seeds",
    [(2**11, 2, range(16)), (2**11, 3, range(16)), (2**11, 5, range(16)), (2**11, 47, range(16)),
     (2**16, 2, range(3)), (2**16, 103, range(3))],
)
def test_stable_up_to_the_bound(ntf, length, tone_bin, seeds):
    for amplitude in (0.5 / 1.32, 0.5 / 1.08, encoder.MAX_AMPLITUDE):
        for seed in seeds:
            assert instability(length, tone_bin, amplitude, seed, ntf) == []


# First failures of the sweep over start states
@pytest.mark.parametrize(
    "length, tone_bin, amplitude, seed",
    [(2**11, 5, 0.66, 84), (2**11, 2, 0.665, 61), (2**11, 3, 0.67, 101),
     (2**16, 2, 0.65, 32), (2**16, 3, 0.65, 9)],
)
def test_overloads_above_the_bound(ntf, length, tone_bin, amplitude, seed):
    assert instability(length, tone_bin, amplitude, seed, ntf)
    assert encoder.MAX_AMPLITUDE < amplitude
    with pytest.raises(ValueError, match="stable input"):
        encoder.encode(length, tone_bin, amplitude, seed)


def test_encode_refuses_an_overloaded_loop():
    fault = "the loop overloads at amplitude 0.5 and out-of-band gain 2.000: its quantizer input reaches"
    with pytest.raises(ValueError, match=fault):
        encoder.encode(2**11, 3, 0.5, seed=0, obg=2.0)


# RANGE CORNER
@pytest.mark.parametrize(
    "length, tone_bin, filter_range, accepted",
    [
        (2**11, 11, "narrow", True),
        (2**11, 13, "narrow", False),
        (2**11, 47, "wide", True),
        (2**11, 53, "wide", False),
        (2**16, 409, "narrow", True),
        (2**16, 419, "narrow", False),
        (2**11, 53, None, True),
    ],
)
def test_tone_against_the_range_corner(length, tone_bin, filter_range, accepted):
    if accepted:
        assert encoder.encode(length, tone_bin, 0.4, filter_range=filter_range).size == length
    else:
        with pytest.raises(ValueError, match=f"above the {filter_range} range's corner"):
            encoder.encode(length, tone_bin, 0.4, filter_range=filter_range)


def test_select_checks_the_range_corner():
    with pytest.raises(ValueError, match="tone at 1.016 MHz \\(bin 13 of 2048\\) is above the narrow"):
        encoder.select(2**11, 13, 0.4, range(2), filter_range="narrow")
    with pytest.raises(ValueError, match="range 'medium' is not one of narrow, wide"):
        encoder.encode(2**11, 3, 0.4, filter_range="medium")
