import argparse
import json
import sys
import time

from bouts import _validate as check
from bouts import encoder, pattern, stimulus

SUPPLIES = {"1v08": 1.08, "1v20": 1.20, "1v32": 1.32}
TONE_PEAK = 0.5
TONE_RANGE = "narrow"   # both ranges play the same tone patterns
SHORT = {"length": 2**11, "tone_bin": 3, "seeds": range(256), "harmonic_limit": -80.0}
LONG = {"length": 2**16, "tone_bin": 103, "seeds": range(48), "harmonic_limit": None}   # 0.2 s a start
LONE_HIGH_BIT = 32
LONE_LOW_BIT = 97
ACTIVE_BITS = 80
SLEEP_BITS = 160
WAKE_BITS = {"wide": 160, "narrow": 640}   # 1 us and 4 us after each release
RECEIVER_CASES = 3


def asym_bits():
    return "0" * 32 + "1" + "0" * 32 + "1" * 32 + "0" + "1" * 32


def idle_bits(wake_bits, cycles=RECEIVER_CASES):
    # Each power-down holds the stream high for 1 us. The release bit starts a new 1001 cycle,
    # so the filter sees no start-up step when pd falls there.
    return "1001" * (ACTIVE_BITS // 4) + ("1" * SLEEP_BITS + "1001" * (wake_bits // 4)) * cycles


def _tone_pattern(outdir, name, kind, vdd, command, subckt):
    amplitude = TONE_PEAK / vdd
    selection = encoder.select(kind["length"], kind["tone_bin"], amplitude, kind["seeds"],
                               harmonic_limit=kind["harmonic_limit"], filter_range=TONE_RANGE)
    chosen = selection.chosen
    result = pattern.Pattern(selection.bits, kind["tone_bin"], amplitude, chosen.seed, selection.ntf.obg)

    files = [f"{name}.pat"]
    pattern.write(outdir / files[0], result, command)
    if subckt:
        files.append(f"{name}.inc")
        stimulus.write_subckt(outdir / files[1], f"pattern_{name}", result.bits, periods=2, command=command)

    return {
        "files": files,
        "length": result.length,
        "tone_bin": result.tone_bin,
        "vdd": vdd,
        "amplitude": amplitude,
        "order": result.order,
        "obg": round(selection.ntf.obg, 6),
        "seed": chosen.seed,
        "candidates": len(selection.candidates),
        "floor_dbc": round(chosen.floor_dbc, 3),
        "floor_phase": chosen.floor_phase,
        "floor_corner_hz": encoder.FLOOR_CORNER,
        "harmonic_dbc": round(chosen.harmonic_dbc, 3),
        "harmonic_corner_hz": encoder.HARMONIC_CORNER,
    }


def build(outdir, command):
    outdir = check.make_folder(outdir)
    contents = {"generated_by": command}

    # TONE PATTERNS
    for suffix, vdd in SUPPLIES.items():
        contents[f"short_{suffix}"] = _tone_pattern(outdir, f"short_{suffix}", SHORT, vdd, command, True)
    for suffix, vdd in SUPPLIES.items():
        contents[f"long_{suffix}"] = _tone_pattern(outdir, f"long_{suffix}", LONG, vdd, command, False)

    # EDGE ASYMMETRY
    # Two periods, so the second one starts from the same history for both pulses
    bits = asym_bits()
    stimulus.write_subckt(outdir / "asym.inc", "pattern_asym", bits, periods=2, command=command)
    contents["asym"] = {
        "files": ["asym.inc"],
        "length": len(bits),
        "periods": 2,
        "lone_high_bit": LONE_HIGH_BIT,
        "lone_low_bit": LONE_LOW_BIT,
    }

    # IDLE AND POWER-DOWN
    for name, wake_bits in WAKE_BITS.items():
        bits = idle_bits(wake_bits)
        stimulus.write_subckt(outdir / f"idle_{name}.inc", f"pattern_idle_{name}", bits, command=command)
        contents[f"idle_{name}"] = {
            "files": [f"idle_{name}.inc"],
            "length": len(bits),
            "periods": 1,
            "sleep_bits": [ACTIVE_BITS + cycle * (SLEEP_BITS + wake_bits) for cycle in range(RECEIVER_CASES)],
            "release_bits": [ACTIVE_BITS + SLEEP_BITS + cycle * (SLEEP_BITS + wake_bits)
                             for cycle in range(RECEIVER_CASES)],
        }

    check.write_text(outdir / "patterns.json", json.dumps(contents, indent=2) + "\n", "the pattern list")
    return contents


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bouts.build",
                                     description="Write the BOUTS bit patterns and their SPICE stimuli.")
    parser.add_argument("outdir", help="folder for the generated files")
    arguments = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        contents = build(arguments.outdir, f"{parser.prog} {arguments.outdir}")
    except (ValueError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    elapsed = time.perf_counter() - started

    for name, item in contents.items():
        if name == "generated_by":
            continue
        if "seed" in item:
            print(f"{name}: seed {item['seed']} of {item['candidates']}, obg {item['obg']:.6f}, "
                  f"worst-phase floor {item['floor_dbc']:.2f} dBc (phase {item['floor_phase']}), "
                  f"harmonic bins {item['harmonic_dbc']:.2f} dBc")
        else:
            print(f"{name}: {item['length']} bits")
    print(f"build time {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
