import numpy as np
import pytest

from bouts import pulse
from bouts.pulse import MeasurementError

T = 6.25e-9
EDGE = 100e-12
VDD = 1.2
BITS = "0" * 32 + "1" + "0" * 32 + "1" * 32 + "0" + "1" * 32
HIGH_BIT = 32
LOW_BIT = 97


def side(bits, rise_delay, fall_delay):
    times = [0.0]
    levels = [VDD * int(bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * T + (rise_delay if bits[index] == "1" else fall_delay)
            times += [start, start + EDGE]
            levels += [levels[-1], VDD * int(bits[index])]
    times.append(len(bits) * T)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def differential(p_delays, n_delays, bits=BITS):
    complement = "".join("1" if bit == "0" else "0" for bit in bits)
    tp, vp = side(bits, *p_delays)
    tn, vn = side(complement, *n_delays)
    t = np.union1d(np.union1d(tp, tn), np.linspace(0, len(bits) * T, 4 * len(bits) + 1))
    return t, np.interp(t, tp, vp) - np.interp(t, tn, vn)


@pytest.mark.parametrize(
    "p_delays, n_delays, expected",
    [
        ((20e-12, 30e-12), (25e-12, 25e-12), 100 * 10e-12 / T),
        ((30e-12, 20e-12), (25e-12, 25e-12), -100 * 10e-12 / T),
        ((25e-12, 25e-12), (20e-12, 30e-12), -100 * 10e-12 / T),
        ((20e-12, 30e-12), (20e-12, 30e-12), 0.0),
    ],
)
def test_area_asymmetry_of_delayed_edges(p_delays, n_delays, expected):
    t, v = differential(p_delays, n_delays)
    result = pulse.area_asymmetry_pct(t, v, HIGH_BIT, LOW_BIT, T)
    assert result == pytest.approx(expected, abs=1e-9)


def test_area_asymmetry_with_a_start_offset():
    t, v = differential((20e-12, 30e-12), (25e-12, 25e-12))
    result = pulse.area_asymmetry_pct(t + 3e-9, v, HIGH_BIT, LOW_BIT, T, t_start=3e-9)
    assert result == pytest.approx(0.16, abs=1e-9)


def test_area_asymmetry_refuses_bad_input():
    t, v = differential((20e-12, 30e-12), (25e-12, 25e-12))
    keep = t < 100 * T
    with pytest.raises(MeasurementError, match="does not cover"):
        pulse.area_asymmetry_pct(t[keep], v[keep], HIGH_BIT, LOW_BIT, T)
    with pytest.raises(MeasurementError, match="finite"):
        pulse.area_asymmetry_pct(t, np.where(t > 50 * T, np.nan, v), HIGH_BIT, LOW_BIT, T)
    with pytest.raises(MeasurementError, match="increasing"):
        pulse.area_asymmetry_pct(t[::-1], v, HIGH_BIT, LOW_BIT, T)
    with pytest.raises(MeasurementError, match="above the low run"):
        pulse.area_asymmetry_pct(t, -v, HIGH_BIT, LOW_BIT, T)
    with pytest.raises(MeasurementError, match="too close"):
        pulse.area_asymmetry_pct(t, v, HIGH_BIT, HIGH_BIT + 8, T)
    with pytest.raises(MeasurementError, match="at least 34"):
        pulse.area_asymmetry_pct(t, v, HIGH_BIT, LOW_BIT, T, guard_bits=17)
    with pytest.raises(MeasurementError, match="missing"):
        pulse.area_asymmetry_pct(t, None, HIGH_BIT, LOW_BIT, T)
