import csv
import itertools
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import benchdata

LIMITS = Path("signoff/bouts.limits.toml")
BENCHES = ("loop", "ac", "noise", "startup", "idle", "tone")


def parse_where(where):
    """signoff's run label, such as "ss range=1.0 temp=85.0", as (corner, {name: value})."""
    corner, *changes = where.split()
    if any("=" not in change for change in changes):
        raise ValueError(f"unexpected run label {where!r}")
    return corner, {name: float(value) for name, value in (change.split("=", 1) for change in changes)}


def points_of(row, corners):
    """Every (corner, conditions) that a row holds at."""
    conditions = {name: values if isinstance(values, list) else [values] for name, values in row.get("at", {}).items()}
    for corner in row.get("corners", corners):
        for values in itertools.product(*conditions.values()):
            yield corner, dict(zip(conditions, map(float, values)))


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def main(runs):
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]

    # FIGURES OF EVERY RUN
    found = defaultdict(list)
    tables = sorted(Path(runs).glob("*/spec/values.csv"))
    if not tables:
        benchdata.fail(f"{runs} holds no values.csv")
    for table in tables:
        with open(table) as stream:
            for entry in csv.DictReader(stream):
                corner, conditions = parse_where(entry["where"])
                found[entry["row"]].append((corner, conditions, float(entry["value"])))

    # WORST FIGURE OF EACH ROW
    print("| Row | Limit | Worst | Where | Least | Greatest | Runs |")
    print("|---" * 7 + "|")
    missing = []
    for row in limits["spec"]:
        if row.get("stretch") or row["figure"].split(".")[0] not in BENCHES:
            continue
        covered, reached = [], 0
        for corner, conditions in points_of(row, corners):
            values = [value for run_corner, run_conditions, value in found[row["name"]]
                      if run_corner == corner and all(run_conditions.get(name) == level for name, level in conditions.items())]
            if not values:
                missing.append(f"{row['name']} at {corner} {conditions}")
            covered += [(value, corner, conditions) for value in values]
            reached += bool(values)
        if not covered:
            continue
        value = min(covered, key=lambda one: margin(row, one[0]))[0]
        tied = list(dict.fromkeys(" ".join([corner, *(f"{name}={level:g}" for name, level in conditions.items())])
                                  for number, corner, conditions in covered if number == value))
        where = "every run" if len(tied) == reached > 1 else ", ".join(tied)
        limit = f"{row['min']:g} to {row['max']:g}" if "min" in row and "max" in row else \
            f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        numbers = [one[0] for one in covered]
        print(f"| {row['name']} | {limit} {row['unit']} | {value:.4g} | {where} | {min(numbers):.4g} | {max(numbers):.4g} | {reached} |")
    if missing:
        benchdata.fail("no figure for " + "; ".join(missing))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        benchdata.fail("usage: schematic_report.py RUNS_FOLDER")
    main(sys.argv[1])
