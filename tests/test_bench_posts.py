import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
BIT_PERIOD = 6.25e-9


def write_columns(path, columns):
    names = list(columns)
    table = numpy.column_stack([numpy.atleast_1d(columns[name]) for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        numpy.savetxt(stream, table)


def post(script, folder, **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **{f"SIGNOFF_{key.upper()}": str(value)
                                                                for key, value in settings.items()})
    return subprocess.run([sys.executable, str(BENCHES / script)], capture_output=True, text=True, env=environment)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# TONE
def tone_run(folder, log):
    time = numpy.linspace(0, (416 + 2048) * BIT_PERIOD, 15401)
    half = 0.25 * numpy.sin(2 * numpy.pi * 3 * time / (2048 * BIT_PERIOD))
    write_columns(folder / "tone.txt", {"time": time, "v(outp)": 0.6 + half, "v(outn)": 0.6 - half,
                                        "v(xadc.xadcp.hold)": 0.6 + half, "v(xadc.xadcn.hold)": 0.6 - half})
    (folder / "run.log").write_text(log)
    return post("tone_post.py", folder, vdd=1.2, range=0)


def test_tone_from_a_dc_solution_has_figures(tmp_path):
    result = tone_run(tmp_path, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert result.returncode == 0, result.stderr
    assert "amplitude_error_db" in figures(result.stdout)


def test_tone_after_the_transient_fallback_fails(tmp_path):
    result = tone_run(tmp_path, "Warning: source stepping failed\nNote: Transient op started\n"
                                "Note: Transient op finished successfully\n")
    assert result.returncode != 0
    assert "transient fallback" in result.stderr
    assert not figures(result.stdout)


# IDLE
def test_idle_after_the_transient_fallback_fails(tmp_path):
    time = numpy.linspace(0, 1e-6, 101)
    write_columns(tmp_path / "idle.txt", {"time": time, "v(xadc.xadcp.hold)": 0.6 + 0 * time,
                                         "v(xadc.xadcn.hold)": 0.6 + 0 * time, "v(pd)": 0 * time})
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    result = post("idle_post.py", tmp_path, vdd=1.08, range=1, res="wcs", temp=-40)
    assert result.returncode != 0
    assert "transient fallback" in result.stderr
    assert not figures(result.stdout)


# RECEIVER LEAKAGE
# Each output leaks a fixed current and a conductance to ground, and a resistor joins the outputs
LEAK = 120e-9
TO_GROUND = 1 / 400e6
ACROSS = 200e6


def leakage_run(folder, split=0.25, across=ACROSS, to_ground=TO_GROUND):
    time = numpy.concatenate((numpy.linspace(0, 1e-3, 2001), numpy.linspace(1e-3 + 1e-7, 2e-3, 2001)))
    step = numpy.clip((time - 1e-3) / 1e-6, 0, 1) * split
    outp, outn = 0.6 + step, 0.6 - step
    current_p = LEAK + to_ground * outp + (outp - outn) / across
    current_n = LEAK + to_ground * outn - (outp - outn) / across
    write_columns(folder / "leakage_tran.txt", {"time": time, "v(pd)": numpy.where(time > 1e-7, 1.2, 0.0),
                                                "v(outp)": outp, "v(outn)": outn, "i(voutp)": -current_p,
                                                "i(voutn)": -current_n, "i(vsup)": numpy.full(time.size, -0.5e-6)})
    common = LEAK + to_ground * 0.6
    write_columns(folder / "leakage_op.txt", {"v(pd)": 1.2, "i(voutp)": -common, "i(voutn)": -common, "i(vsup)": -0.5e-6})
    frequency = numpy.linspace(1e6, 10e6, 10)
    admittance = 2j * numpy.pi * frequency * 5e-12
    zero = numpy.zeros(frequency.size)
    write_columns(folder / "leakage_ac.txt", {"frequency_hz": frequency, "pp_real": zero, "pp_imag": admittance.imag,
                                              "np_real": zero, "np_imag": zero, "nn_real": zero,
                                              "nn_imag": admittance.imag, "pn_real": zero, "pn_imag": zero})
    return post("leakage_post.py", folder, vdd=1.2)


def test_leakage_resistance_between_the_outputs(tmp_path):
    result = leakage_run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # The resistor in parallel with the two ground conductances in series
    expected = 1 / (1 / ACROSS + TO_GROUND / 2)
    assert values["r_diff_dc_mohm"] == pytest.approx(expected / 1e6, rel=1e-3)
    assert values["outp_na"] == pytest.approx((LEAK + TO_GROUND * 0.6) * 1e9, rel=1e-4)
    assert values["split_outp_na"] == pytest.approx((LEAK + TO_GROUND * 0.85 + 0.5 / ACROSS) * 1e9, rel=1e-4)
    assert values["split_outn_na"] == pytest.approx((LEAK + TO_GROUND * 0.35 - 0.5 / ACROSS) * 1e9, rel=1e-4)


def test_leakage_without_a_measurable_path_gives_a_bound(tmp_path):
    result = leakage_run(tmp_path, across=1e13, to_ground=0.0)
    assert result.returncode == 0, result.stderr
    assert "r_diff_dc_mohm" not in figures(result.stdout)
    assert "above 10000 Mohm" in result.stdout


def test_leakage_without_the_split_case_fails(tmp_path):
    result = leakage_run(tmp_path, split=0.0)
    assert result.returncode != 0
    assert "no split case" in result.stderr
