import math

import numpy

import benchdata

SETTLE_WINDOW = 0.1       # of the run
DRIFT_LIMIT = 0.01        # of the current, between the last two windows
AGREEMENT_LIMIT = 0.05    # of the current, transient against the operating point
CURRENT_FLOOR = 50e-12    # A, below which both limits are read as absolute
FREQUENCIES = (1e6, 10e6)


def close(first, second, fraction):
    return abs(first - second) <= max(fraction * max(abs(first), abs(second)), CURRENT_FLOOR)


def main():
    vdd = float(benchdata.setting("vdd"))

    # DC CURRENTS FROM THE TRANSIENT
    tran = benchdata.read_columns(benchdata.run_file("leakage_tran.txt"))
    time = tran["time"]
    if tran["v(pd)"][-1] < vdd / 2:
        raise benchdata.BenchError("pd is not high at the end of the transient")
    stop = time[-1]
    window = SETTLE_WINDOW * stop
    settled, previous = {}, {}
    for name in ("outp", "outn", "sup"):
        current = -tran[f"i(v{name})"]
        settled[name] = benchdata.window_mean(time, current, stop - window, stop)
        previous[name] = benchdata.window_mean(time, current, stop - 2 * window, stop - window)
        if not close(settled[name], previous[name], DRIFT_LIMIT):
            raise benchdata.BenchError(f"the current into {name} still drifts: {previous[name] * 1e9:.4f} nA, "
                                       f"then {settled[name] * 1e9:.4f} nA")

    # OPERATING POINT OF THE AC RUNS
    op = benchdata.read_columns(benchdata.run_file("leakage_op.txt"))
    if any(values.size != 1 for values in op.values()):
        raise benchdata.BenchError("leakage_op.txt does not hold one row of operating-point values")
    op = {name: float(values[0]) for name, values in op.items()}
    if op["v(pd)"] < vdd / 2:
        raise benchdata.BenchError("pd is not high at the operating point")
    for name in ("outp", "outn", "sup"):
        value = -op[f"i(v{name})"]
        print(f"{name}: {settled[name] * 1e9:.4f} nA from the transient, {value * 1e9:.4f} nA at the operating point")
        if not close(settled[name], value, AGREEMENT_LIMIT):
            raise benchdata.BenchError(f"the operating point of the AC runs disagrees with the settled transient at {name}")

    # CAPACITANCE AND CONDUCTANCE
    # Admittances per volt from the two AC runs: y_ab is the current into a with b driven. A
    # differential drive of +-0.5 V gives a differential current of (y_pp - y_pn - y_np + y_nn) / 4.
    ac = benchdata.read_columns(benchdata.run_file("leakage_ac.txt"))
    admittance = {key: ac[f"{key}_real"] + 1j * ac[f"{key}_imag"] for key in ("pp", "np", "nn", "pn")}
    views = {
        "outp": admittance["pp"],
        "outn": admittance["nn"],
        "diff": (admittance["pp"] - admittance["pn"] - admittance["np"] + admittance["nn"]) / 4,
    }

    # FIGURES
    print(f"outp_na = {settled['outp'] * 1e9:.4f}")
    print(f"outn_na = {settled['outn'] * 1e9:.4f}")
    print(f"diff_na = {(settled['outp'] - settled['outn']) / 2 * 1e9:.4f}")
    print(f"supply_ua = {settled['sup'] * 1e6:.4f}")
    for frequency in FREQUENCIES:
        index = numpy.nonzero(numpy.isclose(ac["frequency_hz"], frequency))[0]
        if len(index) != 1:
            raise benchdata.BenchError(f"{frequency / 1e6:g} MHz is not a point of the AC runs")
        omega = 2 * math.pi * frequency
        for name, values in views.items():
            value = values[index[0]]
            print(f"c_{name}_{frequency / 1e6:g}mhz_pf = {value.imag / omega * 1e12:.4f}")
            print(f"g_{name}_{frequency / 1e6:g}mhz_us = {value.real * 1e6:.4f}")


if __name__ == "__main__":
    benchdata.run(main)
