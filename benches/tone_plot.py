import sys
from pathlib import Path

import matplotlib
import numpy

import benchdata
from bouts import spectrum

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

SETTLE_BITS = 416
PERIOD_BITS = 2048
POINTS = 8192


def main(runs, target):
    found = sorted(Path(runs).glob("tt_range_0*/tone.txt"))
    if not found:
        benchdata.fail(f"no narrow-range tone run under {runs}")
    columns = benchdata.read_columns(found[-1])
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    start = SETTLE_BITS * benchdata.BIT_PERIOD
    period = PERIOD_BITS * benchdata.BIT_PERIOD
    values = spectrum.resample(time, output, start, period, POINTS)
    lines = numpy.abs(numpy.fft.rfft(values)) * 2 / POINTS
    frequency = numpy.arange(lines.size) / period
    level = 20 * numpy.log10(numpy.maximum(lines / lines.max(), 1e-12))

    figure, (wave, spectrum_axes) = pyplot.subplots(2, 1, figsize=(7, 6))
    shown = time <= start + period
    wave.plot(time[shown] * 1e6, output[shown], linewidth=0.8)
    wave.axvline(start * 1e6, color="grey", linestyle=":")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("outp - outn (V)")
    wave.set_title("Short pattern, narrow range, tt (transistors)")
    spectrum_axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.8)
    spectrum_axes.set_xscale("log")
    spectrum_axes.set_ylim(-120, 5)
    spectrum_axes.set_xlabel("frequency (MHz)")
    spectrum_axes.set_ylabel("dBc")
    spectrum_axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target} from {found[-1]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        benchdata.fail("usage: tone_plot.py RUNS_FOLDER PNG")
    main(*sys.argv[1:])
