import numpy as np

from bouts import _validate as check
from bouts._validate import MeasurementError

__all__ = ["MeasurementError", "adc_samples", "wake_time"]


def adc_samples(t, v, instants):
    t, v = check.waveform(t, v)
    instants = check.samples("instants", instants)
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasurementError(
            f"sampling instants {instants.min():.6g} s to {instants.max():.6g} s lie outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )
    return np.interp(instants, t, v)


def wake_time(sample_times, samples, t_release, tolerance=5e-3, last=10, min_run=0.0):
    sample_times = check.times("sample_times", sample_times)
    samples = check.samples("samples", samples)
    if sample_times.size != samples.size:
        raise MeasurementError(f"{sample_times.size} sample times but {samples.size} samples")
    t_release = check.number("t_release", t_release)
    tolerance = check.number("tolerance", tolerance, positive=True)
    last = check.integer("last", last, minimum=1)
    min_run = check.number("min_run", min_run)

    after = np.flatnonzero(sample_times >= t_release)
    if after.size < last + 1:
        raise MeasurementError(f"{after.size} samples after release, at least {last + 1} are needed")
    if sample_times[-1] - t_release < min_run:
        raise MeasurementError(
            f"run ends {sample_times[-1] - t_release:.6g} s after release, shorter than {min_run:.6g} s"
        )

    final = samples[-last:].mean()
    outside = np.flatnonzero(np.abs(samples[after] - final) > tolerance)
    settled = outside[-1] + 1 if outside.size else 0
    if settled >= after.size - last:
        raise MeasurementError(
            f"the output is still outside {tolerance:.3g} of its final value within the last {last} "
            "samples, so the run is too short"
        )
    return float(sample_times[after[settled]] - t_release)
