import json
from pathlib import Path

import benchdata
import model_blocks
from bouts import model, pattern


def main():
    folder = Path(benchdata.setting("dir"))
    vdd = float(benchdata.setting("vdd"))
    wide = int(float(benchdata.setting("range")))
    seed = int(benchdata.setting("seed"))

    driver, network, opamp, noise, checks = model_blocks.model_terms(folder, wide)
    model_blocks.report(driver, network, opamp, checks)

    long = pattern.load(benchdata.pattern_file("long", vdd))
    result = model.run(long.bits, long.tone_bin, driver, network, opamp, noise, seed=seed, substeps=2)
    spread = model.noise_sequence(noise, long.length, 1 / benchdata.BIT_PERIOD, seed).std()
    print(f"tone {result.tone:.5f} V, op-amp error settled in {result.iterations} iterations, "
          f"noise at the ADC {spread * 1e6:.1f} uV rms (seed {seed})")
    print("SFDR at each ADC phase (dBc): " + ", ".join(f"{value:.2f}" for value in result.phase_sfdr_dbc))
    print("continuous output: " + ", ".join(f"hd{order} {level:.2f} dBc" for order, level in result.harmonics_dbc.items()))
    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")

    (folder / "model.json").write_text(json.dumps({
        "corner": benchdata.setting("corner"), "sample": seed, "sfdr_dbc": round(result.sfdr_dbc, 3),
        "worst_phase": result.worst_phase, "phase_sfdr_dbc": [round(value, 3) for value in result.phase_sfdr_dbc],
        "harmonics_dbc": {str(order): round(level, 3) for order, level in result.harmonics_dbc.items()},
    }, indent=2) + "\n")


if __name__ == "__main__":
    benchdata.run(main)
