import numpy

import benchdata

RECEIVER_CASES = ("differential extreme", "common mode near vdd", "common mode near vss")
SLEEP_WINDOW = 200e-9
RELEASE_EDGE = 1e-9
PINS = ("range", "pd", "bs", "bsb")


def crossings(time, values, level, rising):
    above = values > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def main():
    benchdata.check_operating_point(benchdata.run_file("run.log").read_text())
    columns = benchdata.read_columns(benchdata.run_file("idle.txt"))
    time = columns["time"]
    pd = columns["v(pd)"]
    vdd = float(benchdata.setting("vdd"))
    sleeps = crossings(time, pd, vdd / 2, True)
    releases = crossings(time, pd, vdd / 2, False)
    if len(sleeps) != len(RECEIVER_CASES) or len(releases) != len(RECEIVER_CASES):
        raise benchdata.BenchError(f"expected {len(RECEIVER_CASES)} power-downs, found {len(sleeps)} and {len(releases)} edges of pd")

    # Every case must settle before any figure is printed
    wakes, currents = [], []
    for index, (case, release) in enumerate(zip(RECEIVER_CASES, releases)):
        end = sleeps[index + 1] if index + 1 < len(sleeps) else time[-1]
        differential, common = benchdata.settling_time(columns, release, end)
        wakes.append(max(differential, common))
        # The window ends before pd starts to fall, so that no pin's edge current enters it. Its ends
        # are interpolated, since an ADC clock edge lies a few ns outside it.
        window = (release - RELEASE_EDGE - SLEEP_WINDOW, release - RELEASE_EDGE)
        currents.append(-benchdata.window_mean(time, columns["i(vsup)"], *window))
        pins = {pin: benchdata.window_mean(time, columns[f"@b.x{pin}.bhigh[i]"], *window) for pin in PINS}
        vcm = numpy.interp(release + numpy.array([25e-9, 50e-9, 100e-9]), time, columns["v(xdut.xlowpass.vcm)"])
        print(f"power-down {index}, {case}: wake {differential * 1e9:.1f} ns differential, "
              f"{common * 1e9:.1f} ns common mode, sleep {currents[-1] * 1e6:.3f} uA, "
              f"vcm {vcm[0]:.3f} / {vcm[1]:.3f} / {vcm[2]:.3f} V at 25 / 50 / 100 ns")
        print("    of the sleep current, pins " + ", ".join(f"{pin} {value * 1e6:.4f} uA" for pin, value in pins.items()))

    for value in wakes:
        print(f"wake_ns = {value * 1e9:.2f}")
    for value in currents:
        print(f"sleep_ua = {value * 1e6:.4f}")


if __name__ == "__main__":
    benchdata.run(main)
