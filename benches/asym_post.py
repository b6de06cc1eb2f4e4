import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bouts.pulse import area_asymmetry_pct  # noqa: E402

BIT_PERIOD = 6.25e-9
LONE_HIGH_BIT = 32
LONE_LOW_BIT = 97
COLUMNS = ("time", "v(xdut.dp)", "v(xdut.dn)")


def fail(message):
    print(f"asym_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_waveforms(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if tuple(header) != COLUMNS:
        fail(f"{path} has columns {header}, expected {list(COLUMNS)}")
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS):
        fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path} has a time column that does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")
    t, dp, dn = read_waveforms(Path(run_dir) / "asym.txt")
    try:
        pct = area_asymmetry_pct(t, dp - dn, lone_high_bit=LONE_HIGH_BIT, lone_low_bit=LONE_LOW_BIT,
                                 bit_period=BIT_PERIOD)
    except ValueError as error:
        fail(str(error))
    if not np.isfinite(pct):
        fail("the pulse area is not finite")
    print(f"area_pct = {pct:.5f}")


if __name__ == "__main__":
    main()
