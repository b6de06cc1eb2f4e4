import numpy

import benchdata

STEP_TIME = 201e-9
STEP = 10e-3
SETTLED = 0.01      # of the step


def main():
    columns = benchdata.read_columns(benchdata.run_file("cm_step.txt"))
    time = columns["time"]
    common = (columns["v(outp)"] + columns["v(outn)"]) / 2
    before = numpy.mean(common[(time > STEP_TIME - 51e-9) & (time < STEP_TIME - 1e-9)])
    after = numpy.mean(common[time > time[-1] - 100e-9])
    moved = before - after
    if abs(moved / STEP - 1) > 0.1:
        raise benchdata.Unsettled(f"the outputs moved {moved * 1e3:.2f} mV for a {STEP * 1e3:.0f} mV step")

    response = (before - common[time >= STEP_TIME]) / moved
    overshoot = max(response.max() - 1, 0)
    outside = numpy.nonzero(numpy.abs(response - 1) > SETTLED)[0]
    settle = time[time >= STEP_TIME][outside[-1] + 1] - STEP_TIME if outside.size else 0.0

    print(f"outputs moved {moved * 1e3:.3f} mV")
    if overshoot > 0:
        # The phase margin of a second-order loop with the same overshoot
        damping = -numpy.log(overshoot) / numpy.sqrt(numpy.pi**2 + numpy.log(overshoot) ** 2)
        margin = numpy.degrees(numpy.arctan(2 * damping / numpy.sqrt(numpy.sqrt(1 + 4 * damping**4) - 2 * damping**2)))
        print(f"a second-order loop with this overshoot has {margin:.1f} deg of phase margin")
    print(f"overshoot_pct = {overshoot * 100:.3f}")
    print(f"settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    benchdata.run(main)
