import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))

from merge_fingers import value  # noqa: E402

SCHEMATIC = """\
.subckt block vdd vss a b y
XMtop y a mid vss sg13_lv_nmos w=6u l=0.13u ng=2          ; comment after the sizes
XMbot mid b vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMone y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMtwo y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends block
"""

# Fingers drawn either way round, and the two PMOS that the schematic cannot tell apart
EXTRACTED = """\
.subckt block vdd vss a b y
X0 y a mid vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=3u l=0.13u
X1 mid a y vss sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=3u l=0.13u
X2 mid b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u
X3 vss b mid vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u
X4 y a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X5 y a vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
C0 y vss 1f
C1 y mid 0.25f
C2 a y 2f
C3 vss a 0.5f
.ends block
"""


def merge(tmp_path, schematic=SCHEMATIC, extracted=EXTRACTED):
    (tmp_path / "schematic.spice").write_text(schematic)
    (tmp_path / "extracted.spice").write_text(extracted)
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "extracted.spice"),
                             str(tmp_path / "schematic.spice"), str(target)], capture_output=True, text=True)
    return result, target


def devices(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if "sg13_lv" in line}


def test_fingers_merged_and_named(tmp_path):
    result, target = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert set(found) == {"XMtop", "XMbot", "XM3"}
    assert "w=6e-06" in found["XMtop"] and "ng=2" in found["XMtop"]
    assert "w=4e-06" in found["XM3"] and "ng=2" in found["XM3"]

    # Junctions summed on each node, whichever way round a finger was drawn
    words = dict(word.split("=") for word in found["XMtop"] if "=" in word)
    assert (words["ad"], words["as"]) == ("2e-12", "4e-12")
    assert "6 transistor fingers merged into 3 devices, 2 named as in the schematic" in result.stdout


def test_small_couplings_grounded(tmp_path):
    result, target = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    capacitors = {tuple(line.split()[1:3]): value(line.split()[3])
                  for line in target.read_text().splitlines() if line.startswith("C")}

    # 0.25 fF between y and mid goes to ground on both; 2 fF between a and y stays a coupling
    assert capacitors[("a", "y")] == 2e-15
    assert capacitors[("y", "vss")] == pytest.approx(1.25e-15)
    assert capacitors[("mid", "vss")] == pytest.approx(0.25e-15)
    assert capacitors[("a", "vss")] == pytest.approx(0.5e-15)
    assert len(capacitors) == 4
    assert target.read_text().splitlines()[-1] == ".ends block"


def test_size_that_differs_keeps_its_index(tmp_path):
    result, target = merge(tmp_path, schematic=SCHEMATIC.replace("XMbot mid b vss vss sg13_lv_nmos w=6u",
                                                                 "XMbot mid b vss vss sg13_lv_nmos w=9u"))
    assert result.returncode == 0, result.stderr
    assert set(devices(target)) == {"XMtop", "XM2", "XM3"}


def test_no_transistor_fails(tmp_path):
    result, _ = merge(tmp_path, extracted=".subckt block a\nC0 a 0 1f\n.ends block\n")
    assert result.returncode != 0
    assert "holds no sg13_lv transistor" in result.stderr


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "extracted.spice"),
                             str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert result.returncode != 0
