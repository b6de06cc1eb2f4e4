import math

import numpy

import benchdata

SETTLE_WINDOW = 0.1       # of each case
DRIFT_LIMIT = 0.01        # of the current, between the last two windows
AGREEMENT_LIMIT = 0.05    # of the current, transient against the operating point
CURRENT_FLOOR = 50e-12    # A, below which both limits are read as absolute
STEP_EDGE = 1e-3          # V, marks the start and the end of the split step
SPLIT_LEAST = 0.1         # V between the outputs in the split case
FREQUENCIES = (1e6, 10e6)


def close(first, second, fraction):
    return abs(first - second) <= max(fraction * max(abs(first), abs(second)), CURRENT_FLOOR)


def settled_case(time, tran, start, stop):
    """Mean output levels and port currents over the last tenth of a case; each current must match the tenth before."""
    window = SETTLE_WINDOW * (stop - start)
    case = {f"v_{side}": benchdata.window_mean(time, tran[f"v({side})"], stop - window, stop) for side in ("outp", "outn")}
    for name in ("outp", "outn", "sup"):
        current = -tran[f"i(v{name})"]
        case[name] = benchdata.window_mean(time, current, stop - window, stop)
        previous = benchdata.window_mean(time, current, stop - 2 * window, stop - window)
        if not close(case[name], previous, DRIFT_LIMIT):
            raise benchdata.BenchError(f"the current into {name} still drifts up to {stop * 1e3:.3f} ms: "
                                       f"{previous * 1e9:.4f} nA, then {case[name] * 1e9:.4f} nA")
    return case


def split_cases(tran):
    """The common case runs up to the split step, and the split case from the end of the step to the end of the run."""
    time = tran["time"]
    differential = tran["v(outp)"] - tran["v(outn)"]
    final = differential[-1]
    if final < SPLIT_LEAST:
        raise benchdata.BenchError(f"the outputs end {final * 1e3:.1f} mV apart, so the run holds no split case")
    step_start = time[max(numpy.argmax(numpy.abs(differential) > STEP_EDGE) - 1, 0)]
    step_end = time[numpy.argmax(differential >= final - STEP_EDGE)]
    return settled_case(time, tran, 0.0, step_start), settled_case(time, tran, step_end, time[-1])


def dc_resistance(common, split):
    """Differential voltage and current steps from the common to the split case, with the current as (ip - in) / 2.

    Their ratio is the resistance that a differential source sees between the outputs, whether the
    current crosses straight over or returns through the supplies. Taking the steps removes what both
    outputs draw at the common level.
    """
    step_v = (split["v_outp"] - split["v_outn"]) - (common["v_outp"] - common["v_outn"])
    step_a = ((split["outp"] - common["outp"]) - (split["outn"] - common["outn"])) / 2
    return step_v, step_a


def main():
    vdd = float(benchdata.setting("vdd"))

    # DC CURRENTS FROM THE TRANSIENT
    tran = benchdata.read_columns(benchdata.run_file("leakage_tran.txt"))
    if tran["v(pd)"][-1] < vdd / 2:
        raise benchdata.BenchError("pd is not high at the end of the transient")
    common, split = split_cases(tran)

    # OPERATING POINT OF THE AC RUNS
    op = benchdata.read_columns(benchdata.run_file("leakage_op.txt"))
    if any(values.size != 1 for values in op.values()):
        raise benchdata.BenchError("leakage_op.txt does not hold one row of operating-point values")
    op = {name: float(values[0]) for name, values in op.items()}
    if op["v(pd)"] < vdd / 2:
        raise benchdata.BenchError("pd is not high at the operating point")
    for name in ("outp", "outn", "sup"):
        value = -op[f"i(v{name})"]
        print(f"{name}: {common[name] * 1e9:.4f} nA from the transient, {value * 1e9:.4f} nA at the operating point")
        if not close(common[name], value, AGREEMENT_LIMIT):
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
    print(f"outp_na = {common['outp'] * 1e9:.4f}")
    print(f"outn_na = {common['outn'] * 1e9:.4f}")
    print(f"diff_na = {(common['outp'] - common['outn']) / 2 * 1e9:.4f}")
    print(f"supply_ua = {common['sup'] * 1e6:.4f}")
    print(f"outputs at {common['v_outp']:.4f} / {common['v_outn']:.4f} V, then split to "
          f"{split['v_outp']:.4f} / {split['v_outn']:.4f} V")
    print(f"split_outp_na = {split['outp'] * 1e9:.4f}")
    print(f"split_outn_na = {split['outn'] * 1e9:.4f}")
    print(f"split_supply_ua = {split['sup'] * 1e6:.4f}")
    step_v, step_a = dc_resistance(common, split)
    print(f"g_diff_dc_ns = {step_a / step_v * 1e9:.5f}")
    if abs(step_a) > CURRENT_FLOOR:
        print(f"r_diff_dc_mohm = {step_v / step_a / 1e6:.4g}")
    else:
        print(f"DC resistance between the outputs above {step_v / CURRENT_FLOOR / 1e6:.0f} Mohm: the differential "
              f"current moved by {step_a * 1e12:.2f} pA, inside the {CURRENT_FLOOR * 1e12:.0f} pA resolution")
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
