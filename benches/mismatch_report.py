import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import benchdata

COLUMNS = {"mismatch_offset": "offset mV", "mismatch_cm_error": "CM error mV", "mismatch_phase_margin": "PM deg",
           "mismatch_cm_phase_margin": "CM PM deg", "mismatch_corner_narrow": "f3db MHz",
           "mismatch_corner_wide": "f3db MHz", "mismatch_harmonics": "worst dBc"}
HARMONIC = re.compile(r"(?m)^hd([23]): (\S+) dBc")
ORDER = ["offset mV", "CM error mV", "PM deg", "CM PM deg", "f3db MHz", "worst dBc", "hd2 dBc", "hd3 dBc"]


def run_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def main(runs):
    spec = Path(runs) / "spec"
    table = defaultdict(dict)
    with open(spec / "values.csv") as stream:
        for row in csv.DictReader(stream):
            if row["row"] in COLUMNS and " sample " in row["where"]:
                table[run_name(row["where"])][COLUMNS[row["row"]]] = float(row["value"])
    for log in spec.glob("tone/*_sample_*/post.log"):
        for order, level in HARMONIC.findall(log.read_text()):
            table[log.parent.name][f"hd{order} dBc"] = float(level)
    if not table:
        benchdata.fail(f"{spec} holds no mismatch sample")

    headings = [heading for heading in ORDER if any(heading in values for values in table.values())]
    print("| run | " + " | ".join(headings) + " |")
    print("|---" * (len(headings) + 1) + "|")
    missing = 0
    for name in sorted(table, key=lambda name: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]):
        cells = [f"{table[name][heading]:.3f}" if heading in table[name] else "missing" for heading in headings]
        missing += cells.count("missing")
        print(f"| {name} | " + " | ".join(cells) + " |")
    if missing:
        benchdata.fail(f"{missing} figures are missing")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        benchdata.fail("usage: mismatch_report.py RUNS_FOLDER")
    main(sys.argv[1])
