import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "matched_caps.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def table(output):
    rows = {}
    for line in output.splitlines()[2:]:
        *names, p, n, difference = line.split()
        rows[" ".join(names)] = (float(p), float(n), float(difference))
    return rows


def test_known_capacitances(cases):
    result = run(cases / "matched_caps.spice")
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)

    # inp: 10 + 0.25 to vss, 1 to inn, 0.5 to gaten; inn: 10, 1 and 0.4
    assert rows["inp inn"] == pytest.approx((11.75, 11.4, 100 * 0.35 / 11.575), abs=0.005)
    assert rows["xopamp_gatep xopamp_gaten"][:2] == pytest.approx((25.4, 25.5))
    assert rows["outp outn"][:2] == pytest.approx((105.0, 105.0))
    assert rows["xcmfb_sensrp xcmfb_sensrn"][:2] == pytest.approx((4.0, 4.0))
    assert rows["inp to xopamp_gaten inn to xopamp_gatep"][:2] == pytest.approx((0.5, 0.4))
    assert rows["xopamp_gatep to outp xopamp_gaten to outn"][:2] == pytest.approx((5.0, 5.0))
    assert len(rows) == 8


@pytest.mark.parametrize("name, message", [
    ("matched_caps_cut.spice", "cannot read the capacitor"),
    ("no_such_netlist.spice", "No such file"),
])
def test_bad_netlist_fails(cases, name, message):
    result = run(cases / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
