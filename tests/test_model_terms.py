import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_blocks  # noqa: E402
from benchdata import BenchError  # noqa: E402
from bouts import model  # noqa: E402

T = model_blocks.BIT_PERIOD


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


# DRIVER

def edge_wave(time, bits, high, low, rise, fall, width=40e-12):
    """NRZ of bits from EDGE_START, each edge a ramp of width starting so that its area delay is
    rise or fall, mid-rail before the start."""
    wave = np.full(time.size, (high + low) / 2)
    level = high if bits[0] == "1" else low
    wave[time >= model_blocks.EDGE_START] = level
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = model_blocks.EDGE_START + index * T
        delay = rise if bits[index] == "1" else fall
        start = edge + delay - width / 2
        target = high if bits[index] == "1" else low
        ramp = (time >= start) & (time < start + width)
        wave[ramp] = level + (target - level) * (time[ramp] - start) / width
        wave[time >= start + width] = target
        level = target
    return wave


def driver_folder(tmp_path, rise_p, fall_p, rise_n, fall_n):
    bits = model_blocks.edge_bits()
    stop = model_blocks.EDGE_START + len(bits) * T
    time = np.unique(np.concatenate([np.arange(0, stop, 2e-12), [stop]]))
    complement = "".join("0" if bit == "1" else "1" for bit in bits)
    write_table(tmp_path / "driver.txt", {
        "time": time,
        "v(dp)": edge_wave(time, bits, 1.19, 0.004, rise_p, fall_p),
        "v(dn)": edge_wave(time, complement, 1.19, 0.004, rise_n, fall_n),
    })
    # bs low, then high; 30 uA through 100 ohm on the high side and 50 ohm on the low side
    write_table(tmp_path / "levels.txt", {
        "v-sweep": np.array([0.0, 1.0]),
        "v(dp)": np.array([0.0015, 1.197]), "v(dn)": np.array([1.197, 0.0015]),
        "i(vloadp)": np.array([-30e-6, 30e-6]), "i(vloadn)": np.array([30e-6, -30e-6]),
    })
    return tmp_path


def test_driver_edges_are_read_on_their_own_side(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    driver, resistance = model_blocks.driver_terms(driver_folder(tmp_path, 150e-12, 170e-12, 140e-12, 155e-12))
    assert driver.rise_p == pytest.approx(150e-12, abs=0.2e-12)
    assert driver.fall_p == pytest.approx(170e-12, abs=0.2e-12)
    assert driver.rise_n == pytest.approx(140e-12, abs=0.2e-12)
    assert driver.fall_n == pytest.approx(155e-12, abs=0.2e-12)
    assert driver.high_p == pytest.approx(1.197) and driver.low_n == pytest.approx(0.0015)
    assert resistance == pytest.approx(75.0)
    assert driver.asymmetry == pytest.approx(5e-12, abs=0.4e-12)


def test_missing_driver_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(BenchError, match="missing"):
        model_blocks.driver_terms(tmp_path)


# OP-AMP

def opamp_folder(tmp_path, gain, dominant_hz, second_hz, cubic, slew, swing=0.64):
    output = np.arange(-swing, swing + 1e-9, 0.005)
    needed = output / gain + cubic * output**3 + 1e-3
    low, high = output <= 0, output >= 0
    for name, part in (("sweep_low.txt", low), ("sweep_high.txt", high)):
        order = np.argsort(np.abs(output[part]))
        write_table(tmp_path / name, {
            "v-sweep": output[part][order],
            "v(outp)": 0.6 + output[part][order] / 2, "v(outn)": 0.6 - output[part][order] / 2,
            "v(coreinp)": 0.6 + needed[part][order] / 2, "v(coreinn)": 0.6 - needed[part][order] / 2,
        })

    frequency = np.logspace(1, 9, 161)
    response = gain / ((1 + 1j * frequency / dominant_hz) * (1 + 1j * frequency / second_hz))
    write_table(tmp_path / "ac.txt", {"frequency": frequency, "gain_re": response.real, "gain_im": response.imag})

    time = np.linspace(0, 200e-9, 2001)
    ramp = np.clip(-1.0 + slew * (time - 10e-9), -1.0, 1.0)
    write_table(tmp_path / "slew.txt", {"time": time, "v(outp)": 0.6 + ramp / 2, "v(outn)": 0.6 - ramp / 2})
    return tmp_path


def test_op_amp_terms_come_back_from_their_runs(tmp_path):
    opamp, checks = model_blocks.opamp_terms(opamp_folder(tmp_path, 250.0, 100e3, 25e6, 5e-4, 15e6))
    assert opamp.gain == pytest.approx(250.0, rel=1e-3)
    assert opamp.dominant_hz == pytest.approx(100e3, rel=0.01)
    assert opamp.second_hz == pytest.approx(25e6, rel=0.05)
    assert opamp.slew == pytest.approx(15e6, rel=0.01)
    assert opamp.excess(0.5) - opamp.excess(0.0) == pytest.approx(5e-4 * 0.125, rel=1e-3)
    assert opamp.excess(-0.5) - opamp.excess(0.0) == pytest.approx(-5e-4 * 0.125, rel=1e-3)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="reaches only"):
        model_blocks.opamp_terms(opamp_folder(tmp_path, 250.0, 100e3, 25e6, 5e-4, 15e6, swing=0.4))


def test_garbled_sweep_fails(tmp_path):
    folder = opamp_folder(tmp_path, 250.0, 100e3, 25e6, 5e-4, 15e6)
    text = (folder / "sweep_high.txt").read_text().splitlines()
    text[5] = text[5].replace("e-01", "e-0x", 1)
    (folder / "sweep_high.txt").write_text("\n".join(text) + "\n")
    with pytest.raises((BenchError, ValueError)):
        model_blocks.opamp_terms(folder)


# CLOSED LOOP

def loop_folder(tmp_path, corner_hz=1e6, offset=0.0):
    """AC runs of the MFB around a two-pole op-amp, as the model's own equations give them."""
    opamp = model.OpAmp(220.0, 110e3, 22e6, math.inf)
    circuit = model.Loop.of_circuit(model.Network.butterworth(corner_hz), opamp)
    frequency = np.logspace(1, 10, 181)
    drive, error = circuit.response(frequency)
    write_table(tmp_path / "ac.txt", {
        "frequency": frequency, "drive_re": drive.real, "drive_im": drive.imag,
        "error_re": error.real, "error_im": error.imag,
    })
    write_table(tmp_path / "operating.txt", {
        "v(outp)": np.array([0.6 + offset]), "v(outn)": np.array([0.6]), "v(vcm)": np.array([0.6]),
    })
    return tmp_path, circuit


def test_closed_loop_comes_back_from_its_runs(tmp_path):
    folder, circuit = loop_folder(tmp_path)
    loop, checks = model_blocks.loop_terms(folder)
    assert checks["stopband_error_db"] < 1e-3
    fine = np.linspace(0.9e6, 1.0e6, 10001)
    gain = np.abs(circuit.response(fine)[0]) / np.abs(circuit.response([10.0])[0][0])
    assert checks["corner_hz"] == pytest.approx(fine[np.argmin(np.abs(gain - 10 ** (-3 / 20)))], rel=2e-3)
    frequency = np.array([250e3, 20e6, 80e6])
    assert np.allclose(loop.response(frequency)[0], circuit.response(frequency)[0], rtol=1e-4)
    assert np.allclose(loop.response(frequency)[1], circuit.response(frequency)[1], rtol=1e-4)


def test_closed_loop_off_its_operating_point_fails(tmp_path):
    folder, _ = loop_folder(tmp_path, offset=0.08)
    with pytest.raises(BenchError, match="from vcm"):
        model_blocks.loop_terms(folder)


def test_closed_loop_run_too_short_fails(tmp_path):
    folder, _ = loop_folder(tmp_path)
    columns = np.loadtxt(folder / "ac.txt", skiprows=1)
    names = (folder / "ac.txt").read_text().splitlines()[0].split()
    write_table(folder / "ac.txt", {name: columns[:120, index] for index, name in enumerate(names)})
    with pytest.raises(BenchError, match="too little"):
        model_blocks.loop_terms(folder)
