import os
import sys
from pathlib import Path

import numpy

BIT_PERIOD = 6.25e-9
ADC_DECIMATION = 8
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}   # ohm/sq, cornerRES.lib
RPPD_TC1 = 170e-6
VCM_NOMINAL = 0.6


class BenchError(Exception):
    pass


class Unsettled(Exception):
    """The circuit did not reach its operating point, so the run has no figure."""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(main):
    """Run a post script. A circuit that missed its operating point prints no figure; missing data fails."""
    try:
        main()
    except Unsettled as error:
        print(f"no figure: {error}")
    except (BenchError, ValueError, KeyError) as error:
        fail(str(error))


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return value


def check_operating_point(log):
    """ngspice falls back to a transient when gmin and source stepping fail, and the run then starts
    wherever that ended, so such a run gives no figure at all."""
    if "Transient op started" in log:
        raise BenchError("the operating point converged only through ngspice's transient fallback")


def sample_seed():
    """The mismatch sample's seed. A nominal run has none and plays the noise sequence of seed 0."""
    value = os.environ.get("SIGNOFF_SEED", "")
    return int(value) if value else 0


def pattern_file(kind, vdd):
    """The pattern that the encoder wrote for this supply, for example build/patterns/long_1v08.pat."""
    return Path(__file__).resolve().parent.parent / "build" / "patterns" / f"{kind}_{int(vdd)}v{round((vdd % 1) * 100):02d}.pat"


def run_file(name):
    path = Path(setting("dir")) / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def read_columns(path):
    """wrdata output written with wr_singlescale and wr_vecnames: {vector name: array}."""
    with open(path) as stream:
        names = stream.readline().split()
        table = numpy.loadtxt(stream, ndmin=2)
    if not names or table.size == 0 or table.shape[1] != len(names):
        raise BenchError(f"{path} has no data or a header that does not fit its columns")
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def window_mean(time, values, start, stop):
    """Mean over [start, stop], with both ends interpolated, so a point just outside weighs nothing."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:.6g} to {stop:.6g} s lies outside the data")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid) / (stop - start))


def adc_instants(start, stop):
    """The ADC's sampling instants, (8k + 8.5) T, that lie in [start, stop]."""
    period = ADC_DECIMATION * BIT_PERIOD
    first = numpy.ceil((start - 8.5 * BIT_PERIOD) / period)
    last = numpy.floor((stop - 8.5 * BIT_PERIOD) / period)
    return (numpy.arange(first, last + 1) * period) + 8.5 * BIT_PERIOD


def intended_vcm():
    """vcm is iref into an rppd resistor, so it follows the resistor corner and temperature."""
    sheet = RPPD_SHEET[setting("res")]
    temp = float(setting("temp"))
    return VCM_NOMINAL * sheet / RPPD_SHEET["typ"] * (1 + RPPD_TC1 * (temp - 27))


SETTLED_CM = 0.05      # V from the intended vcm
SETTLED_DIFF = 0.05    # V from zero; the 1001 ripple at the sampling phase is up to 16 mV at ff


def settling_time(columns, release, end=None, tolerance=5e-3):
    """From release to the ADC sample, before end, after which the differential output and the common mode stay settled.

    A run that ends away from the intended operating point (an output stuck at a rail, for one) has no settling time.
    """
    from bouts import wake

    time = columns["time"]
    instants = adc_instants(release, time[-1] if end is None else end)
    positive = wake.adc_samples(time, columns["v(xadc.xadcp.hold)"], instants)
    negative = wake.adc_samples(time, columns["v(xadc.xadcn.hold)"], instants)
    differential = positive - negative
    common = (positive + negative) / 2
    final_common = numpy.mean(common[-10:])
    final_differential = numpy.mean(differential[-10:])
    target = intended_vcm()
    if abs(final_common - target) > SETTLED_CM or abs(final_differential) > SETTLED_DIFF:
        raise Unsettled(f"the run ends at {final_common:.3f} V common mode (intended {target:.3f} V) and "
                         f"{final_differential * 1e3:.1f} mV differential, so it never reached its operating point")
    return (wake.wake_time(instants, differential, release, tolerance),
            wake.wake_time(instants, common, release, tolerance))
