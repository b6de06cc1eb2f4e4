import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "matched_caps.py"


def run(path, *options, pairs=()):
    return subprocess.run([sys.executable, str(SCRIPT), *options, str(path), *pairs], capture_output=True, text=True)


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


def test_driver_pairs(cases):
    result = run(cases / "matched_caps_driver.spice", "--block", "bouts_driver")
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)

    # cp: 5 to dp, 20 to vss, 0.1 to gmn, 1 to pdb; cn: 5, 20.4 and 0.9 to pdb
    assert rows["cp cn"] == pytest.approx((26.1, 26.3, 100 * -0.2 / 26.2), abs=0.005)
    assert rows["dp dn"][:2] == pytest.approx((35.0, 35.0))
    assert rows["bs bsb"][:2] == pytest.approx((3.0, 3.0))
    assert rows["dp to cp dn to cn"][:2] == pytest.approx((5.0, 5.0))
    assert rows["cp to gmn cn to gmp"][:2] == pytest.approx((0.1, 0.0))
    assert rows["cp to pdb cn to pdb"][:2] == pytest.approx((1.0, 0.9))
    assert rows["hp to vdd hn to vdd"][:2] == pytest.approx((30.0, 30.0))
    assert "cp to pd cn to pd" not in rows
    assert len(rows) == 15


def test_driver_pair_chosen(cases):
    result = run(cases / "matched_caps_driver.spice", "--block", "bouts_driver", pairs=("gate", "out"))
    assert result.returncode == 0, result.stderr
    assert set(table(result.stdout)) == {"cp cn", "dp dn", "cp to dp cn to dn", "cp to vss cn to vss",
                                         "cp to pdb cn to pdb", "dp to vss dn to vss"}


def test_pair_of_another_block_refused(cases):
    result = run(cases / "matched_caps_driver.spice", "--block", "bouts_driver", pairs=("miller",))
    assert result.returncode != 0
    assert "the pairs of bouts_driver are out, gate" in result.stderr


@pytest.mark.parametrize("name, options, message", [
    ("matched_caps_cut.spice", (), "cannot read the capacitor"),
    ("no_such_netlist.spice", (), "No such file"),
    ("matched_caps_driver.spice", (), "no capacitance on inp, inn"),
    ("matched_caps.spice", ("--block", "bouts_driver"), "no capacitance on dp, dn"),
    ("matched_caps.spice", ("--block", "no_such_block"), "invalid choice"),
])
def test_bad_netlist_fails(cases, name, options, message):
    result = run(cases / name, *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
