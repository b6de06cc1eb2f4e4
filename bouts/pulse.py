import numpy as np

from bouts import _validate as check
from bouts._validate import MeasurementError

__all__ = ["MeasurementError", "area_asymmetry_pct"]


def _integral(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


def area_asymmetry_pct(t, v_diff, lone_high_bit, lone_low_bit, bit_period, guard_bits=8, t_start=0.0):
    t, v = check.waveform(t, v_diff)
    bit_period = check.number("bit_period", bit_period, positive=True)
    guard_bits = check.integer("guard_bits", guard_bits, minimum=1)
    t_start = check.number("t_start", t_start)
    lone_high_bit = check.integer("lone_high_bit", lone_high_bit, minimum=2 * guard_bits)
    lone_low_bit = check.integer("lone_low_bit", lone_low_bit, minimum=2 * guard_bits)

    # Each pulse needs guard bits of settled level, then guard bits either side of itself.
    spans = sorted((bit - 2 * guard_bits, bit + 1 + guard_bits) for bit in (lone_high_bit, lone_low_bit))
    if spans[0][1] > spans[1][0]:
        raise MeasurementError(
            f"lone pulses at bits {lone_high_bit} and {lone_low_bit} are too close for {guard_bits} guard bits"
        )
    first = t_start + spans[0][0] * bit_period
    end = t_start + spans[1][1] * bit_period
    if t[0] > first or t[-1] < end:
        raise MeasurementError(
            f"data from {t[0]:.6g} s to {t[-1]:.6g} s does not cover {first:.6g} s to {end:.6g} s"
        )

    def edge(bit):
        return t_start + bit * bit_period

    def level_before(bit):
        start, stop = edge(bit - 2 * guard_bits), edge(bit - guard_bits)
        return _integral(t, v, start, stop) / (stop - start)

    low = level_before(lone_high_bit)
    high = level_before(lone_low_bit)
    step = high - low
    if step <= 0:
        raise MeasurementError(f"the high run ({high:.6g}) does not lie above the low run ({low:.6g})")

    high_start, high_stop = edge(lone_high_bit - guard_bits), edge(lone_high_bit + 1 + guard_bits)
    low_start, low_stop = edge(lone_low_bit - guard_bits), edge(lone_low_bit + 1 + guard_bits)
    high_area = _integral(t, v, high_start, high_stop) - low * (high_stop - high_start)
    low_area = high * (low_stop - low_start) - _integral(t, v, low_start, low_stop)
    return 100 * (high_area - low_area) / (step * bit_period)
