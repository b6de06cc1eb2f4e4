import math
import re
import subprocess
from pathlib import Path

import numpy
from numpy.polynomial import Polynomial

import benchdata
from benchdata import BenchError
from bouts import model, rational, stimulus

ROOT = Path(__file__).resolve().parent.parent
BIT_PERIOD = benchdata.BIT_PERIOD
EDGE_CYCLES = 8            # 1001 cycles in the driver run
SETTLED_CYCLES = 4         # the last ones, read for the edges
EDGE_START = 10e-9         # the bitstream sits at mid-rail before this
SWEEP = 0.64               # V, differential drive either side of zero
FIT_SWING = 0.62           # V, output range of the op-amp's polynomial
FIT_DEGREE = 9
FIT_RESIDUAL = 2e-6        # V, largest input error of the polynomial against the sweep
FIT_ORDERS = (12, 14, 16, 18, 20)
FIT_TOLERANCE = 1e-3       # relative, closed-loop fit against the AC runs
FIT_BAND = (10e3, 80e6)    # Hz, where the model is held to the transistors
STOPBAND_POINTS = (20e6, 40e6, 80e6)
OPERATING_OFFSET = 0.05    # V, outputs from vcm
TONE_HZ = 250e3
SLEW_SPAN = 5e-9


# DECK

def levels_file(folder):
    """cells/bouts.spice without its includes, since the leaf cells come from the sign-off netlist."""
    text = (ROOT / "cells" / "bouts.spice").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path = Path(folder) / "levels.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def edge_bits():
    return "1001" * EDGE_CYCLES


def bit_source(bits, start):
    """PWL source of bit: mid-rail until start, then the bits with their bench edges. Its DC value is 1."""
    points = [(0.0, 0.5), (start - 0.1e-9, 0.5)]
    points += [(start + time, level) for time, level in stimulus.pwl_points(bits, BIT_PERIOD)]
    pairs = " ".join(f"{time:.12g} {level:g}" for time, level in points)
    return f"Vbit bit 0 dc 1 PWL({pairs})"


def _edge(bit):
    return EDGE_START + bit * BIT_PERIOD


def _fill(template, folder, name, fields):
    text = (ROOT / "benches" / "lib" / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise BenchError(f"{template} has a field that the bench does not fill")
    path = Path(folder) / name
    path.write_text(text)
    return path


def _common():
    vdd = float(benchdata.setting("vdd"))
    return {
        "HEADER": benchdata.setting("header"),
        "NETLIST": benchdata.setting("netlist"),
        "LIB": ROOT / "benches" / "lib",
        "VDD": f"{vdd:g}",
        "INPUT_CM": f"{(vdd / 2 + benchdata.intended_vcm()) / 2:.4f}",
    }


def driver_deck(folder):
    bits = [int(bit) for bit in edge_bits()]
    return _fill("model_driver.spice", folder, "driver.sp", {
        **_common(),
        "BITS": bit_source(bits, EDGE_START),
        "EDGE_STOP": f"{_edge(len(bits)):.12g}",
        "VCM": f"{benchdata.intended_vcm():.4f}",
    })


def block_decks(folder, drive_ohm):
    blocks = _fill("model_blocks.spice", folder, "blocks.sp", {
        **_common(),
        "DRIVE_OHM": f"{drive_ohm:.3f}",
        "SWEEP": f"{SWEEP:g}",
    })
    return blocks, _fill("model_slew.spice", folder, "slew.sp", _common())


def ngspice(deck, folder):
    """Run one deck in batch mode. A failed run, an error line, a failed measure or an operating point
    from the transient fallback stops the bench."""
    log = Path(folder) / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    problems = [line for line in output.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                or "simulation(s) aborted" in line or "measure" in line.lower() and "failed" in line.lower()]
    if result.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): "
                         f"{problems[0].strip() if problems else 'see ' + str(log)}")
    benchdata.check_operating_point(output)
    return output


def run_blocks(folder):
    """The driver's deck first, since the network deck drives the filter through its resistance."""
    folder = Path(folder)
    ngspice(driver_deck(folder), folder)
    driver, resistance = driver_terms(folder)
    if not 30 < resistance < 300:
        raise BenchError(f"driver output resistance {resistance:.1f} ohm is out of range")
    for deck in block_decks(folder, resistance):
        ngspice(deck, folder)
    return driver, resistance


def _table(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return benchdata.read_columns(path)


# DRIVER

def _area_delay(time, values, edge, before, after):
    """Area between the ideal step at edge and the waveform, over the step: positive when late."""
    start, stop = edge - 2e-9, edge + BIT_PERIOD
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    wave = numpy.trapezoid(numpy.interp(grid, time, values), grid)
    ideal = before * (edge - start) + after * (stop - edge)
    return float((ideal - wave) / (after - before))


def driver_terms(folder):
    """Levels under the network's load from the DC run, the output resistance from them, and the
    area delay of each side's edges over the last cycles of the 1001 run.

    bs high puts dp high and dn low. The edges are read against the bench's bit boundary, with the
    levels on either side taken over the last 2 ns of each two-bit run.
    """
    vdd = float(benchdata.setting("vdd"))
    levels = _table(folder, "levels.txt")
    if levels["v-sweep"].size != 2:
        raise BenchError("the driver's level run does not hold the two states of bs")
    low, high = 0, 1
    values = {
        "high_p": levels["v(dp)"][high], "low_p": levels["v(dp)"][low],
        "high_n": levels["v(dn)"][low], "low_n": levels["v(dn)"][high],
    }
    resistance = numpy.mean([
        (vdd - values["high_p"]) / levels["i(vloadp)"][high], values["low_p"] / -levels["i(vloadp)"][low],
        (vdd - values["high_n"]) / levels["i(vloadn)"][low], values["low_n"] / -levels["i(vloadn)"][high],
    ])

    columns = _table(folder, "driver.txt")
    time = columns["time"]
    delays = {key: [] for key in ("rise_p", "fall_p", "rise_n", "fall_n")}
    for cycle in range(EDGE_CYCLES - SETTLED_CYCLES, EDGE_CYCLES):
        falls, rises = _edge(4 * cycle + 1), _edge(4 * cycle + 3)
        for side in ("p", "n"):
            wave = columns[f"v(d{side})"]
            at_fall = benchdata.window_mean(time, wave, falls - 2e-9, falls)
            at_rise = benchdata.window_mean(time, wave, rises - 2e-9, rises)
            if side == "p":
                delays["fall_p"].append(_area_delay(time, wave, falls, at_fall, at_rise))
                delays["rise_p"].append(_area_delay(time, wave, rises, at_rise, at_fall))
            else:
                delays["rise_n"].append(_area_delay(time, wave, falls, at_fall, at_rise))
                delays["fall_n"].append(_area_delay(time, wave, rises, at_rise, at_fall))
    values.update({key: float(numpy.mean(series)) for key, series in delays.items()})
    return model.Driver(**{key: float(value) for key, value in values.items()}), float(resistance)


# CLOSED LOOP

def loop_terms(folder):
    """The filter's closed loop from the AC runs of the drive and of an error in series with the
    op-amp's input, fitted as one rational function with shared poles.

    The order is the lowest of FIT_ORDERS that holds the worst relative error over the whole run
    (absolute below a millionth of the peak) within FIT_TOLERANCE, or else the best of them. The
    figures that the model is held to are the worst magnitude and phase errors of the drive's
    response from 10 kHz to 80 MHz, where the filter sets the tone and the noise that folds into
    the ADC's band.
    """
    operating = _table(folder, "operating.txt")
    for side in ("outp", "outn"):
        offset = float(operating[f"v({side})"][0] - operating["v(vcm)"][0])
        if abs(offset) > OPERATING_OFFSET:
            raise BenchError(f"{side} sits {offset * 1e3:.1f} mV from vcm at the operating point")

    ac = _table(folder, "ac.txt")
    frequency = ac["frequency"]
    drive = ac["drive_re"] + 1j * ac["drive_im"]
    error = ac["error_re"] + 1j * ac["error_im"]
    if frequency[0] > FIT_BAND[0] or frequency[-1] < 2 * FIT_BAND[1]:
        raise BenchError(f"the AC runs span {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, too little for the fit")

    responses = numpy.vstack([drive, error])
    best = None
    for order in FIT_ORDERS:
        fit = rational.fit(frequency, responses, order)
        worst = float(numpy.max(numpy.abs(fit(frequency) - responses) * rational.weights(responses)))
        if best is None or worst < best[1]:
            best = (fit, worst)
        if worst < FIT_TOLERANCE:
            break
    fit, worst = best
    loop = model.Loop.fitted(fit)

    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    ratio = loop.response(frequency[band])[0] / drive[band]
    # -3 dB corner on the fitted response, bisected between the AC points that bracket it
    level = 10 ** (-3 / 20) * numpy.abs(drive[0])
    below = numpy.flatnonzero(numpy.abs(drive) < level)
    if below.size == 0 or below[0] == 0:
        raise BenchError("the closed loop does not fall 3 dB inside the AC run")
    low, high = frequency[below[0] - 1], frequency[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if numpy.abs(loop.response([middle])[0][0]) > level else (low, middle)
    corner = math.sqrt(low * high)
    return loop, {
        "fit_order": fit.poles.size, "fit_relative_error": worst,
        "stopband_error_db": float(numpy.max(numpy.abs(20 * numpy.log10(numpy.abs(ratio))))),
        "stopband_phase_deg": float(numpy.max(numpy.abs(numpy.degrees(numpy.angle(ratio))))),
        "corner_hz": corner, "dc_gain": float(drive[0].real),
        "stopband_db": {hz: float(20 * numpy.log10(numpy.abs(loop.response([hz])[0][0]) / numpy.abs(drive[0])))
                        for hz in STOPBAND_POINTS},
    }


# OP-AMP

def opamp_terms(folder):
    """Gain, poles and slew of the loaded core, and its input against its output from the DC sweep.

    The sweep runs the core in its own filter, so its input is the voltage that the loaded op-amp
    needs for each output. A0 is the slope there at zero output. The dominant pole puts |A| right at
    250 kHz, near the tone, and the second pole puts the phase right where |A| crosses one.
    """
    low, high = _table(folder, "sweep_low.txt"), _table(folder, "sweep_high.txt")
    sweep = {name: numpy.concatenate((low[name][::-1], high[name][1:])) for name in low}
    output = sweep["v(outp)"] - sweep["v(outn)"]
    needed = sweep["v(coreinp)"] - sweep["v(coreinn)"]
    inside = numpy.abs(output) <= FIT_SWING
    if inside.sum() < 3 * FIT_DEGREE or output[inside].min() > -0.9 * FIT_SWING or output[inside].max() < 0.9 * FIT_SWING:
        raise BenchError(f"the DC sweep reaches only {output.min():.3f} to {output.max():.3f} V of output")
    polynomial = Polynomial.fit(output[inside], needed[inside], FIT_DEGREE)
    residual = float(numpy.max(numpy.abs(polynomial(output[inside]) - needed[inside])))
    if residual > FIT_RESIDUAL:
        raise BenchError(f"the op-amp's input polynomial misses the sweep by {residual * 1e6:.2f} uV")
    slope = polynomial.deriv()(0.0)
    if slope <= 0:
        raise BenchError("the swept op-amp has no positive gain at zero output")
    gain = 1 / slope
    excess = polynomial.convert() - Polynomial([0.0, slope])

    ac = _table(folder, "ac.txt")
    frequency = ac["frequency"]
    response = ac["gain_re"] + 1j * ac["gain_im"]
    magnitude = numpy.abs(response)
    at_tone = float(numpy.interp(numpy.log(TONE_HZ), numpy.log(frequency), magnitude))
    crossing = numpy.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if crossing.size == 0 or at_tone <= 1:
        raise BenchError("the loaded op-amp's gain never crosses one in the AC run")
    index = crossing[0]
    unity_hz = float(numpy.exp(numpy.interp(0.0, [numpy.log(magnitude[index + 1]), numpy.log(magnitude[index])],
                                            [numpy.log(frequency[index + 1]), numpy.log(frequency[index])])))
    phase = numpy.unwrap(numpy.angle(response))
    unity_phase = float(numpy.interp(numpy.log(unity_hz), numpy.log(frequency), phase))

    # |A(tone)| = A0 / sqrt(1 + (f/fa)^2) / sqrt(1 + (f/f2)^2), solved with f2 from the phase
    second_hz = math.inf
    for _ in range(20):
        second_term = 1 + (TONE_HZ / second_hz) ** 2
        ratio = (gain / at_tone) ** 2 / second_term - 1
        if ratio <= 0:
            raise BenchError(f"|A| at the tone ({at_tone:.1f}) is not below A0 ({gain:.1f})")
        dominant_hz = TONE_HZ / math.sqrt(ratio)
        left = -unity_phase - math.atan(unity_hz / dominant_hz)
        second_hz = unity_hz / math.tan(left) if 0 < left < math.pi / 2 else 1e3 * unity_hz

    slew = _slew(folder)
    return model.OpAmp(gain, dominant_hz, second_hz, slew, excess, (-FIT_SWING, FIT_SWING)), {
        "unity_hz": unity_hz, "unity_phase_deg": math.degrees(unity_phase), "gain_at_tone": at_tone,
        "fit_residual_v": residual, "low_frequency_gain": float(magnitude[0]),
    }


def _slew(folder):
    """Steepest output rate over 5 ns spans after the input step at 5 ns, in either direction."""
    columns = _table(folder, "slew.txt")
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    starts = numpy.arange(5e-9, time[-1] - SLEW_SPAN, 0.25e-9)
    if starts.size < 4:
        raise BenchError("the slew run is too short")
    swing = output[-1] - output[time <= 5e-9][-1]
    if abs(swing) < 0.5:
        raise BenchError(f"the stepped core moves only {swing:.3f} V")
    rates = (numpy.interp(starts + SLEW_SPAN, time, output) - numpy.interp(starts, time, output)) / SLEW_SPAN
    return float(numpy.abs(rates).max())


# NOISE

def noise_terms(folder):
    columns = _table(folder, "noise.txt")
    return model.Noise(columns["frequency"], columns["onoise_spectrum"] ** 2)


def model_terms(folder):
    folder = Path(folder)
    driver, drive_ohm = run_blocks(folder)
    loop, checks = loop_terms(folder)
    opamp, opamp_checks = opamp_terms(folder)
    checks.update(opamp_checks, drive_ohm=drive_ohm)
    return driver, loop, opamp, noise_terms(folder), checks


def report(driver, opamp, checks):
    print(f"driver levels p {driver.low_p:.4f} to {driver.high_p:.4f} V, n {driver.low_n:.4f} to {driver.high_n:.4f} V, "
          f"output resistance {checks['drive_ohm']:.1f} ohm")
    print(f"driver area delays (ps): rise p {driver.rise_p * 1e12:.2f}, fall p {driver.fall_p * 1e12:.2f}, "
          f"rise n {driver.rise_n * 1e12:.2f}, fall n {driver.fall_n * 1e12:.2f}; "
          f"lone-pulse asymmetry {100 * driver.asymmetry / BIT_PERIOD:.4f} % of a bit")
    print(f"closed loop: DC gain {checks['dc_gain']:.5f}, corner {checks['corner_hz'] / 1e6:.4f} MHz, "
          + ", ".join(f"{level:.2f} dB at {hz / 1e6:g} MHz" for hz, level in checks["stopband_db"].items())
          + f"; fitted with {checks['fit_order']} poles, worst relative error {checks['fit_relative_error']:.2e}, "
          f"{checks['stopband_phase_deg']:.3f} deg from 10 kHz to 80 MHz")
    print(f"op-amp A0 {opamp.gain:.1f} (AC at 10 Hz {checks['low_frequency_gain']:.1f}), poles {opamp.dominant_hz:.1f} Hz "
          f"and {opamp.second_hz / 1e6:.1f} MHz, unity {checks['unity_hz'] / 1e6:.2f} MHz at "
          f"{checks['unity_phase_deg']:.1f} deg, |A| {checks['gain_at_tone']:.1f} at 250 kHz, "
          f"slew {opamp.slew / 1e6:.1f} V/us")
    print("op-amp input beyond vo/A0 (uV at vo = -0.5, -0.25, 0, 0.25, 0.5 V): "
          + ", ".join(f"{opamp.excess(level) * 1e6:.3f}" for level in (-0.5, -0.25, 0.0, 0.25, 0.5))
          + f"; fit residual {checks['fit_residual_v'] * 1e6:.3f} uV, {opamp.excess.coef.size} terms")
