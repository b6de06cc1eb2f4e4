import re
import sys
from pathlib import Path

import benchdata

RANGES = {0: "narrow", 1: "wide"}
PHASES = range(8)
CASES = 3
WAKE = re.compile(r"(?m)^power-down (\d), [^:]+: wake (\S+) ns differential, (\S+) ns common mode")


def read_run(log):
    if not log.is_file():
        raise benchdata.BenchError(f"{log} is missing")
    found = {int(case): (float(differential), float(common)) for case, differential, common in WAKE.findall(log.read_text())}
    if sorted(found) != list(range(CASES)):
        raise benchdata.BenchError(f"{log} holds wake figures for power-downs {sorted(found)}, not all {CASES}")
    return [found[case] for case in range(CASES)]


def main(runs):
    folder = Path(runs) / "spec" / "idle"
    heading = " | ".join(f"case {case} diff | case {case} CM" for case in range(CASES))
    for range_level, range_name in RANGES.items():
        print(f"{range_name} range, wake in ns from the 50 % point of pd")
        print(f"| phase (1/8 bit) | {heading} | worst |")
        print("|---" * (2 * CASES + 2) + "|")
        for phase in PHASES:
            logs = list(folder.glob(f"tt_range_{range_level}.0_release_phase_{phase}.0_temp_*/post.log"))
            if len(logs) != 1:
                raise benchdata.BenchError(f"expected one run of range {range_level} at phase {phase} in {folder}, found {len(logs)}")
            wakes = read_run(logs[0])
            cells = " | ".join(f"{differential:.1f} | {common:.1f}" for differential, common in wakes)
            worst = max(max(pair) for pair in wakes)
            print(f"| {phase} | {cells} | {worst:.1f} |")
        print()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        benchdata.fail("usage: wake_phase_report.py RUNS_FOLDER")
    benchdata.run(lambda: main(sys.argv[1]))
