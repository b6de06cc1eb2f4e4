import os

import numpy

import benchdata
from bouts import pattern, spectrum, wake

SETTLE_BITS = 416
TONE_BIN = 3
POINTS = 8192
CORNER_HZ = {0: 1e6, 1: 4e6}


def measure(columns, vdd, wide):
    """Tone, ideal tone, harmonics and the ADC's view of one period of the short pattern."""
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    held = columns["v(xadc.xadcp.hold)"] - columns["v(xadc.xadcn.hold)"]

    tone = pattern.load(benchdata.pattern_file("short", vdd))
    start = SETTLE_BITS * benchdata.BIT_PERIOD
    period = tone.length * benchdata.BIT_PERIOD

    values = spectrum.resample(time, output, start, period, POINTS)
    levels, worst = spectrum.harmonics_dbc(values, TONE_BIN)

    # ADC samples, one period at 20 MHz
    instants = benchdata.adc_instants(start, start + period)[: tone.length // benchdata.ADC_DECIMATION]
    samples = wake.adc_samples(time, held, instants)
    return {
        "amplitude": spectrum.tone(values, TONE_BIN),
        "ideal": spectrum.ideal_tone(tone.bits, TONE_BIN, vdd, CORNER_HZ[wide], benchdata.BIT_PERIOD),
        "levels": levels,
        "worst": worst,
        "sampled": spectrum.tone(samples, TONE_BIN),
        "values": values,
        "samples": samples,
        "frames": tone.length // benchdata.ADC_DECIMATION,
        "start": start,
        "period": period,
    }


def main():
    benchdata.check_operating_point(benchdata.run_file("run.log").read_text())
    vdd = float(benchdata.setting("vdd"))
    wide = int(float(benchdata.setting("range")))
    result = measure(benchdata.read_columns(benchdata.run_file("tone.txt")), vdd, wide)
    amplitude, ideal, sampled = result["amplitude"], result["ideal"], result["sampled"]

    print(f"amplitude_error_db = {20 * numpy.log10(amplitude / ideal):.4f}")
    print(f"harmonics_dbc = {result['worst']:.2f}")
    for order, level in result["levels"].items():
        print(f"hd{order}: {level:.2f} dBc")
    print(f"tone amplitude {amplitude:.5f} V, ideal {ideal:.5f} V, ADC samples {sampled:.5f} V "
          f"({20 * numpy.log10(sampled / amplitude):+.3f} dB against the continuous output)")

    if float(os.environ.get("SIGNOFF_HEADROOM", "0")) > 0.5:
        output_headroom(result["start"], result["period"])


def output_headroom(start, period):
    """Source-drain voltage of each output PMOS against its saturation voltage over one period."""
    columns = benchdata.read_columns(benchdata.run_file("headroom.txt"))
    time = columns["time"]
    window = (time >= start) & (time <= start + period)
    margins = []
    for side in ("p", "n"):
        device = f"@n.xdut.xlowpass.xota.xopamp.xmout{side}.nsg13_lv_pmos"
        output = columns[f"v(out{side})"][window]
        drop = columns[f"{device}[vds]"][window]
        saturation = columns[f"{device}[vdss]"][window]
        peak = numpy.argmax(output)
        least = numpy.argmin(drop - saturation)
        margins.append(drop[least] - saturation[least])
        print(f"out{side} peak {output[peak]:.4f} V: output PMOS vsd {drop[peak] * 1e3:.1f} mV, vdsat {saturation[peak] * 1e3:.1f} mV; "
              f"least margin {margins[-1] * 1e3:.1f} mV at {output[least]:.4f} V")
    print(f"headroom_mv = {min(margins) * 1e3:.2f}")


if __name__ == "__main__":
    benchdata.run(main)
