import re
from pathlib import Path

import numpy

import benchdata
import model_blocks
import tone_post
from benchdata import BenchError
from bouts import model, pattern, spectrum

ROOT = model_blocks.ROOT
ADC_RATE = 1 / (benchdata.ADC_DECIMATION * benchdata.BIT_PERIOD)
TONE_PHASE = 0


def transistor_deck(folder):
    """The tone bench's deck on the sign-off netlist: its own cell include and its vdd and range
    parameters give way to the header, and its relative includes are made absolute."""
    lines = (ROOT / "benches" / "tone.sp").read_text().splitlines()
    kept = [lines[0],
            f".include {benchdata.setting('header')}",
            f".include {benchdata.setting('netlist')}",
            f".include {model_blocks.levels_file(folder)}"]
    for line in lines[1:]:
        if re.match(r"\.include\s+\.\./cells/", line, re.IGNORECASE):
            continue
        if re.match(r"\.param\s+(vdd|range)\s*=", line, re.IGNORECASE):
            continue
        match = re.match(r"(\.include\s+)(\S+)", line, re.IGNORECASE)
        if match:
            line = match.group(1) + str((ROOT / "benches" / match.group(2)).resolve())
        kept.append(line)
    if not any(line.lower().startswith(".tran") for line in kept):
        raise BenchError("benches/tone.sp holds no .tran line")
    path = Path(folder) / "tone.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def main():
    folder = Path(benchdata.setting("dir"))
    vdd = float(benchdata.setting("vdd"))
    wide = int(float(benchdata.setting("range")))

    driver, loop, opamp, noise, checks = model_blocks.model_terms(folder)
    model_blocks.report(driver, opamp, checks)

    # TRANSISTORS
    model_blocks.ngspice(transistor_deck(folder), folder)
    transistors = tone_post.measure(benchdata.read_columns(folder / "tone.txt"), vdd, wide)
    sampled = spectrum.sfdr_dbc(transistors["samples"], tone_post.TONE_BIN, ADC_RATE, model.BAND_HZ)

    # MODEL
    # Four steps a bit, the points at which the tone bench reads the continuous output. The
    # transistors are silent in a transient, so the model plays no noise either. The tone bench's
    # ADC samples the middle of every eighth bit from bit 8 on, which is the model's phase 0.
    short = pattern.load(benchdata.pattern_file("short", vdd))
    result = model.run(short.bits, short.tone_bin, driver, loop, opamp, substeps=4)

    print(f"tone amplitude: transistors {transistors['amplitude']:.5f} V, model {result.tone:.5f} V, "
          f"ideal {transistors['ideal']:.5f} V")
    for order, level in transistors["levels"].items():
        print(f"hd{order}: transistors {level:.2f} dBc, model {result.harmonics_dbc[order]:.2f} dBc")
    print(f"ADC view at the bench's phase: transistors {sampled:.2f} dBc, model {result.phase_sfdr_dbc[TONE_PHASE]:.2f} dBc "
          f"(model's worst phase {result.worst_phase}, {result.sfdr_dbc:.2f} dBc)")
    print(f"error_db = {20 * numpy.log10(result.tone / transistors['amplitude']):.4f}")
    print(f"hd3_error_db = {result.harmonics_dbc[3] - transistors['levels'][3]:.3f}")
    print(f"sfdr_error_db = {result.phase_sfdr_dbc[TONE_PHASE] - sampled:.3f}")


if __name__ == "__main__":
    benchdata.run(main)
