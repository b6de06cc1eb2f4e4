import sys
from pathlib import Path

import matplotlib
import numpy

import benchdata

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def main(runs, target):
    found = sorted(Path(runs).glob("tt_range_1*temp_85*/idle.txt"))
    if not found:
        benchdata.fail(f"no wide-range idle run at tt, 85 C under {runs}")
    columns = benchdata.read_columns(found[0])
    time = columns["time"] * 1e6
    positive = columns["v(xadc.xadcp.hold)"]
    negative = columns["v(xadc.xadcn.hold)"]

    figure, (differential, common) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    differential.plot(time, positive - negative, linewidth=0.8)
    differential.set_ylabel("held outp - outn (V)")
    differential.set_title("Power-down and wake, wide range, tt (transistors)")
    common.plot(time, (positive + negative) / 2, linewidth=0.8)
    common.plot(time, columns["v(pd)"] / 2, linewidth=0.8, color="grey", label="pd / 2")
    common.set_ylabel("held common mode (V)")
    common.set_xlabel("time (us)")
    common.legend(loc="upper right")
    for axes in (differential, common):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target} from {found[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        benchdata.fail("usage: wake_plot.py RUNS_FOLDER PNG")
    main(*sys.argv[1:])
