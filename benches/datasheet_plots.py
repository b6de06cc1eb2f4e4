import argparse
import json
import math
import re
from pathlib import Path

import matplotlib
import numpy

import benchdata
import idle_post
import tone_post
from bouts import wake

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

SIZE = (6, 3.5)
TALL = (6, 4.6)
DPI = 100
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
CASE_COLOURS = ("tab:blue", "tab:orange", "tab:green")
TEMP_STYLES = ("-", "--", ":", "-.")
CORNER_LIMITS_MHZ = ((0.7, 1.3), (2.8, 5.2))
SFDR_LIMIT = 66
SFDR_STRETCH = 74
PHASES = 8
HARMONICS = (2, 3, 4, 5)
ADC_BAND = 10e6
WAKE_LIMIT_NS = 400
WAKE_TOLERANCE = 5e-3
SETTLED_SAMPLES = 10
FLOOR_DBC = -160


# RUN FOLDERS

def run_settings(folder):
    """Corner, supply, temperature and parameters from the header that signoff puts on each run's deck."""
    deck = folder / "run.sp"
    lines = deck.read_text().splitlines()
    first = re.match(r"\* run at (\S+), ([-+.\deE]+) V, ([-+.\deE]+) C", lines[0]) if lines else None
    if first is None:
        raise benchdata.BenchError(f"{deck} does not begin with signoff's run header")
    settings = {"corner": first[1], "vdd": float(first[2]), "temp": float(first[3]), "folder": folder}
    for line in lines[1:]:
        if line.startswith((".include cells.spice", ".subckt")):
            break
        parameter = re.match(r"\.param (\w+)=(\S+)$", line)
        if parameter and parameter[1] != "vdd":
            settings[parameter[1]] = float(parameter[2])
    return settings


def bench_runs(folder, bench, **wanted):
    """Every run of a bench under folder whose settings match wanted, in a fixed order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise benchdata.BenchError(f"{folder} is not a folder")
    runs = [run_settings(deck.parent) for deck in sorted(folder.rglob("run.sp"))
            if deck.parent.parent.name == bench]
    runs = [run for run in runs if all(run.get(name) == value for name, value in wanted.items())]
    if not runs:
        asked = ", ".join(f"{name} {value}" for name, value in wanted.items())
        raise benchdata.BenchError(f"no {bench} run{' at ' + asked if asked else ''} under {folder}")
    return runs


def only_run(folder, bench, **wanted):
    runs = bench_runs(folder, bench, **wanted)
    if len(runs) > 1:
        raise benchdata.BenchError(f"{len(runs)} {bench} runs fit under {folder}, so the plot would be ambiguous: "
                                   + ", ".join(str(run["folder"]) for run in runs))
    return runs[0]


def output_file(run, name):
    path = run["folder"] / name
    if not path.is_file():
        raise benchdata.BenchError(f"{path} is missing, so the run failed or missed its operating point "
                                   f"(see {run['folder'] / 'run.log'})")
    return path


def corner_order(name):
    return (CORNERS.index(name), name) if name in CORNERS else (len(CORNERS), name)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {target} ({Path(target).stat().st_size // 1024} kB)")


# AC RESPONSE

def plot_ac(runs_folder, target):
    runs = sorted(bench_runs(runs_folder, "ac"), key=lambda run: (run["range"], corner_order(run["corner"]), run["temp"]))
    temperatures = sorted({run["temp"] for run in runs})
    figure, axes = pyplot.subplots(figsize=SIZE)

    for index, (low, high) in enumerate(CORNER_LIMITS_MHZ):
        axes.axvspan(low * 1e6, high * 1e6, color="0.9", zorder=0, label=None if index else "corner limits")
    labels = set()
    for run in runs:
        columns = benchdata.read_columns(output_file(run, "ac.txt"))
        shown = (columns["frequency"] >= 1e4) & (columns["frequency"] <= 1e8)
        if not shown.any():
            raise benchdata.BenchError(f"{run['folder']} holds no response between 10 kHz and 100 MHz")
        label = f"{run['corner']}, {run['temp']:g} C"
        axes.semilogx(columns["frequency"][shown], columns["gain_db"][shown], linewidth=0.9,
                      color=COLOURS.get(run["corner"], "black"),
                      linestyle=TEMP_STYLES[temperatures.index(run["temp"]) % len(TEMP_STYLES)],
                      label=None if label in labels else label)
        labels.add(label)
    axes.axhline(-3, color="black", linewidth=0.7, linestyle=":")
    axes.annotate("-3 dB", (1.2e4, -3), textcoords="offset points", xytext=(0, -11), fontsize=8)

    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-80, 6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, target)


# TONE SPECTRUM

def line_levels(values, tone_bin):
    lines = numpy.abs(numpy.fft.rfft(values)) / values.size
    lines[1:] *= 2
    if values.size % 2 == 0:
        lines[-1] /= 2
    return 20 * numpy.log10(numpy.maximum(lines / lines[tone_bin], 10 ** (FLOOR_DBC / 20)))


def plot_tone(runs_folder, target):
    run = only_run(runs_folder, "tone", corner="tt", range=0)
    columns = benchdata.read_columns(output_file(run, "tone.txt"))
    result = tone_post.measure(columns, run["vdd"], 0)
    held, continuous, period = result["samples"], result["values"], result["period"]
    if held.size != result["frames"]:
        raise benchdata.BenchError(f"{run['folder']} holds {held.size} ADC samples of one period, not {result['frames']}")

    lines = int(round(ADC_BAND * period))
    frequency = numpy.arange(lines + 1) / period
    figure, panels = pyplot.subplots(2, 1, figsize=TALL, sharex=True, sharey=True)
    for axes, values, label in ((panels[0], held, "ADC samples"), (panels[1], continuous, "continuous output")):
        levels = line_levels(values, tone_post.TONE_BIN)[: lines + 1]
        axes.vlines(frequency / 1e6, FLOOR_DBC, levels, linewidth=0.8, color="tab:blue")
        marked = [tone_post.TONE_BIN * order for order in HARMONICS if tone_post.TONE_BIN * order <= lines]
        axes.plot(frequency[marked] / 1e6, levels[marked], "o", markersize=3.5, color="tab:red",
                  label="2nd to 5th harmonic")
        axes.set_ylabel("level (dBc)")
        axes.text(0.99, 0.93, label, transform=axes.transAxes, ha="right", va="top", fontsize=8)
        axes.grid(True, alpha=0.3)
    panels[0].set_ylim(-140, 5)
    panels[0].legend(fontsize=7, loc="upper center")
    panels[1].set_xlim(0, ADC_BAND / 1e6)
    panels[1].set_xlabel("frequency (MHz)")
    save(figure, target)


# SFDR OF THE MODEL

def model_run(path):
    try:
        record = json.loads(path.read_text())
        corner = record["corner"]
        temp = float(record["temp"])
        sample = record["sample"]
        worst = float(record["sfdr_dbc"])
        phase = record["worst_phase"]
        phases = [float(value) for value in record["phase_sfdr_dbc"]]
        harmonics = {order: float(level) for order, level in record["harmonics_dbc"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise benchdata.BenchError(f"{path} is not a model run: {error!r}") from error

    if not isinstance(corner, str) or not corner:
        raise benchdata.BenchError(f"{path} names no corner")
    if not isinstance(sample, int) or isinstance(sample, bool) or sample < 0:
        raise benchdata.BenchError(f"{path} gives the sample as {sample!r}")
    if not all(math.isfinite(value) for value in [temp, worst, *phases, *harmonics.values()]):
        raise benchdata.BenchError(f"{path} holds a level that is not finite")
    if len(phases) != PHASES or not isinstance(phase, int) or not 0 <= phase < PHASES:
        raise benchdata.BenchError(f"{path} gives {len(phases)} phases and worst phase {phase!r}")
    # The worst phase must be the least SFDR of the eight, and the figure its value
    if abs(phases[phase] - worst) > 0.01 or min(phases) < worst - 0.01:
        raise benchdata.BenchError(f"{path}: sfdr_dbc {worst} is not the least of phase_sfdr_dbc {phases}")
    if sorted(harmonics) != [str(order) for order in HARMONICS]:
        raise benchdata.BenchError(f"{path} lists harmonics {sorted(harmonics)}, not 2 to 5")
    return {"corner": corner, "temp": temp, "sample": sample, "sfdr_dbc": worst, "path": path}


def plot_sfdr(runs_folder, target):
    folder = Path(runs_folder)
    if not folder.is_dir():
        raise benchdata.BenchError(f"{folder} is not a folder")
    found = sorted(folder.rglob("model.json"))
    if not found:
        raise benchdata.BenchError(f"no model run (model.json) under {folder}")
    runs = [model_run(path) for path in found]
    seen = {}
    for run in runs:
        key = (run["corner"], run["temp"], run["sample"])
        if key in seen:
            raise benchdata.BenchError(f"{seen[key]} and {run['path']} are both {key[0]}, {key[1]:g} C, sample {key[2]}")
        seen[key] = run["path"]

    groups = sorted({(run["corner"], run["temp"]) for run in runs}, key=lambda group: (corner_order(group[0]), group[1]))
    figure, axes = pyplot.subplots(figsize=SIZE)
    for position, (corner, temp) in enumerate(groups):
        chosen = sorted((run for run in runs if (run["corner"], run["temp"]) == (corner, temp)),
                        key=lambda run: run["sample"])
        offsets = numpy.linspace(-0.25, 0.25, len(chosen)) if len(chosen) > 1 else numpy.zeros(1)
        axes.plot(position + offsets, [run["sfdr_dbc"] for run in chosen], "o", markersize=4,
                  color=COLOURS.get(corner, "black"))
    axes.axhline(SFDR_LIMIT, color="tab:red", linewidth=0.9, label=f"limit {SFDR_LIMIT} dBc")
    axes.axhline(SFDR_STRETCH, color="tab:green", linewidth=0.9, linestyle="--", label=f"stretch {SFDR_STRETCH} dBc")

    levels = [run["sfdr_dbc"] for run in runs] + [SFDR_LIMIT, SFDR_STRETCH]
    axes.set_ylim(math.floor(min(levels)) - 2, math.ceil(max(levels)) + 2)
    axes.set_xlim(-0.6, len(groups) - 0.4)
    axes.set_xticks(range(len(groups)), [f"{corner}, {temp:g} C" for corner, temp in groups])
    axes.set_xlabel("corner and temperature, a point per mismatch sample")
    axes.set_ylabel("worst-phase SFDR (dBc)")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, target)


# WAKE

def plot_wake(runs_folder, target):
    runs = sorted(bench_runs(runs_folder, "idle", corner="tt", range=1), key=lambda run: -run["temp"])
    figure, (differential_axes, common_axes) = pyplot.subplots(2, 1, figsize=TALL, sharex=True)
    period = benchdata.ADC_DECIMATION * benchdata.BIT_PERIOD

    for style, run in zip(TEMP_STYLES, runs):
        columns = benchdata.read_columns(output_file(run, "idle.txt"))
        time = columns["time"]
        sleeps = idle_post.crossings(time, columns["v(pd)"], run["vdd"] / 2, True)
        releases = idle_post.crossings(time, columns["v(pd)"], run["vdd"] / 2, False)
        if len(sleeps) != len(idle_post.RECEIVER_CASES) or len(releases) != len(idle_post.RECEIVER_CASES):
            raise benchdata.BenchError(f"{run['folder']}: {len(sleeps)} falls and {len(releases)} rises of pd, "
                                       f"not {len(idle_post.RECEIVER_CASES)}")
        for index, (case, release, colour) in enumerate(zip(idle_post.RECEIVER_CASES, releases, CASE_COLOURS)):
            end = sleeps[index + 1] if index + 1 < len(sleeps) else time[-1]
            instants = benchdata.adc_instants(release - 2 * period, end)
            positive = wake.adc_samples(time, columns["v(xadc.xadcp.hold)"], instants)
            negative = wake.adc_samples(time, columns["v(xadc.xadcn.hold)"], instants)
            after = (instants - release) * 1e9
            label = f"{case}, {run['temp']:g} C"
            for axes, values in ((differential_axes, positive - negative), (common_axes, (positive + negative) / 2)):
                # As the wake figure does, settled is the mean of the last ten samples before the next power-down
                axes.plot(after, (values - values[-SETTLED_SAMPLES:].mean()) * 1e3, style, marker=".",
                          markersize=3, linewidth=0.8, color=colour, label=label)

    for axes in (differential_axes, common_axes):
        axes.set_yscale("symlog", linthresh=WAKE_TOLERANCE * 1e3, linscale=0.6)
        axes.axhspan(-WAKE_TOLERANCE * 1e3, WAKE_TOLERANCE * 1e3, color="0.85", zorder=0)
        axes.axvline(WAKE_LIMIT_NS, color="tab:red", linewidth=0.8, linestyle=":")
        axes.set_yticks([-1000, -100, -10, 0, 10, 100, 1000], ["-1000", "-100", "-10", "0", "10", "100", "1000"])
        axes.grid(True, alpha=0.3)
    differential_axes.set_ylabel("outp - outn,\nfrom settled (mV)")
    common_axes.set_ylabel("common mode,\nfrom settled (mV)")
    common_axes.set_xlabel("time after pd falls (ns)")
    differential_axes.text(WAKE_LIMIT_NS + 10, 300, "wake limit", fontsize=7, color="tab:red")
    differential_axes.legend(fontsize=6.5, ncol=2, loc="lower right", title="receiver level in sleep", title_fontsize=7)
    save(figure, target)


PLOTS = {"ac": plot_ac, "tone": plot_tone, "sfdr": plot_sfdr, "wake": plot_wake}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("runs", help="folder that holds the bench's run folders")
    parser.add_argument("target", help="PNG to write")
    arguments = parser.parse_args()
    try:
        PLOTS[arguments.plot](arguments.runs, arguments.target)
    except (benchdata.BenchError, ValueError, KeyError, OSError) as error:
        benchdata.fail(str(error))


if __name__ == "__main__":
    main()
