import json
import math
from pathlib import Path

import benchdata
import model_blocks
from bouts import model, pattern


def main():
    folder = Path(benchdata.setting("dir"))
    vdd = float(benchdata.setting("vdd"))
    seed = benchdata.sample_seed()

    driver, loop, opamp, noise, checks = model_blocks.model_terms(folder)
    model_blocks.report(driver, opamp, checks)
    print(f"edge_area_pct = {100 * driver.asymmetry / benchdata.BIT_PERIOD:.4f}")

    long = pattern.load(benchdata.pattern_file("long", vdd))
    result = model.run(long.bits, long.tone_bin, driver, loop, opamp, noise, seed=seed, substeps=2)
    spread = model.noise_sequence(noise, long.length, 1 / benchdata.BIT_PERIOD, seed).std()
    print(f"tone {result.tone:.5f} V, op-amp error settled in {result.iterations} iterations, "
          f"noise at the ADC {spread * 1e6:.1f} uV rms (seed {seed})")
    print("SFDR at each ADC phase (dBc): " + ", ".join(f"{value:.2f}" for value in result.phase_sfdr_dbc))
    print("continuous output: " + ", ".join(f"hd{order} {level:.2f} dBc" for order, level in result.harmonics_dbc.items()))

    # STOPBAND
    # The pattern alone through the transistors' closed loop and through the ideal Butterworth of
    # the same corner, with an ideal drive, a linear op-amp and no noise
    ideal_drive = model.Driver.ideal(vdd)
    linear = model.run(long.bits, long.tone_bin, ideal_drive, loop, opamp.linear(), substeps=2)
    butterworth = model.Loop.of_circuit(model.Network.butterworth(checks["corner_hz"]), model.OpAmp.ideal())
    ideal = model.run(long.bits, long.tone_bin, ideal_drive, butterworth, model.OpAmp.ideal(), substeps=2)
    print("ideal Butterworth at the same corner: "
          + ", ".join(f"{-10 * math.log10(1 + (hz / checks['corner_hz']) ** 4):.2f} dB at {hz / 1e6:g} MHz"
                      for hz in model_blocks.STOPBAND_POINTS))
    print(f"pattern alone: {linear.sfdr_dbc:.3f} dBc through the closed loop, {ideal.sfdr_dbc:.3f} dBc through "
          f"the ideal Butterworth")

    print(f"stopband_error_db = {checks['stopband_error_db']:.4f}")
    print(f"stopband_loss_db = {ideal.sfdr_dbc - linear.sfdr_dbc:.3f}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")

    (folder / "model.json").write_text(json.dumps({
        "corner": benchdata.setting("corner"), "temp": float(benchdata.setting("temp")), "sample": seed,
        "sfdr_dbc": round(result.sfdr_dbc, 3), "worst_phase": result.worst_phase,
        "phase_sfdr_dbc": [round(value, 3) for value in result.phase_sfdr_dbc],
        "harmonics_dbc": {str(order): round(level, 3) for order, level in result.harmonics_dbc.items()},
        "loop_sfdr_dbc": round(linear.sfdr_dbc, 3), "butterworth_sfdr_dbc": round(ideal.sfdr_dbc, 3),
        "corner_hz": round(checks["corner_hz"], 1), "stopband_error_db": round(checks["stopband_error_db"], 4),
    }, indent=2) + "\n")


if __name__ == "__main__":
    benchdata.run(main)
