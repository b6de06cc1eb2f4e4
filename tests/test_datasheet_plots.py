import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "datasheet_plots.py"
PHASES = [71.0, 70.5, 70.12, 70.9, 71.3, 70.8, 71.1, 70.6]


def model_run(folder, corner, sample, **changes):
    record = {"corner": corner, "temp": 85.0, "sample": sample, "sfdr_dbc": 70.12, "worst_phase": 2, "phase_sfdr_dbc": PHASES,
              "harmonics_dbc": {"2": -90.1, "3": -78.2, "4": -95.0, "5": -88.0}}
    record.update(changes)
    run = folder / f"{corner}_range_0_sample_{sample}"
    run.mkdir(parents=True)
    (run / "model.json").write_text(json.dumps(record))
    return run / "model.json"


def plot_sfdr(folder, target):
    return subprocess.run([sys.executable, str(SCRIPT), "sfdr", str(folder), str(target)],
                          capture_output=True, text=True)


def test_model_runs_make_a_plot(tmp_path):
    for corner in ("tt", "ss", "ff"):
        for sample in (1, 2):
            model_run(tmp_path / "runs", corner, sample)
    result = plot_sfdr(tmp_path / "runs", tmp_path / "sfdr.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sfdr.png").stat().st_size > 0


@pytest.mark.parametrize("folder", ["missing", "empty"])
def test_no_model_runs_fail(tmp_path, folder):
    (tmp_path / "empty").mkdir()
    result = plot_sfdr(tmp_path / folder, tmp_path / "sfdr.png")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not (tmp_path / "sfdr.png").exists()


@pytest.mark.parametrize("garble", [
    lambda path: path.write_text(path.read_text()[:40]),
    lambda path: path.write_text(path.read_text().replace('"sfdr_dbc"', '"sfdr"')),
    lambda path: path.write_text(path.read_text().replace("70.12,", "NaN,")),
    lambda path: path.write_text(path.read_text().replace('"worst_phase": 2', '"worst_phase": 0')),
])
def test_garbled_model_run_fails(tmp_path, garble):
    model_run(tmp_path, "tt", 1)
    garble(model_run(tmp_path, "ss", 1))
    result = plot_sfdr(tmp_path, tmp_path / "sfdr.png")
    assert result.returncode != 0
    assert "error:" in result.stderr and "ss_range_0_sample_1" in result.stderr
    assert not (tmp_path / "sfdr.png").exists()
