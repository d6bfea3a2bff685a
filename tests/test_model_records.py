import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import model
from meas.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_records.py"
SPEC = importlib.util.spec_from_file_location("model_records", SCRIPT)
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

# y = 10 v - 50 v^3 behind 100 ohm in and 50 ohm out, shaped by a resonator and a pole
A1, A3 = 10.0, -50.0
RESONANCE, QUALITY, POLE = 1.05e9, 1.0, 3e9


def two_tone_cubic(input_dbm):
    """Carrier and IM3 output power of the cubic with two equal tones, a matched 100 ohm source and 50 ohm load."""
    port = np.array([model.source_amplitude(level) for level in input_dbm]) / 2
    carrier = (A1 * port + 9 / 4 * A3 * port**3) / 2
    product = 3 / 4 * A3 * port**3 / 2
    return records.dbm(carrier), records.dbm(product)


def expected_p1db():
    # 1 + 9/4 (a3/a1) A^2 = 10^(-1/20), with twice the port amplitude open-circuit at the source
    port = np.sqrt((1 - 10**(-1 / 20)) * 4 / 9 * A1 / abs(A3))
    return model.available_dbm(2 * port)


def parameter_text(**changes):
    values = dict(rin=100, lin=0, cin=1, rout=50, lout=0, cout=1, av=A1, a3=A3,
                  resonance=RESONANCE, quality=QUALITY, pole=POLE,
                  en2=0, in2=4 * model.BOLTZMANN * model.T0 / 100, ycor=0)
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


# cubic amplifier

def test_known_cubic_iip3_and_p1db():
    carrier, product = two_tone_cubic(records.TONE_DBM)
    fitted = records.intercept(records.TONE_DBM, carrier, product)
    # sqrt(4/3 * 10/50) = 0.516 V at the port, 1.033 V open-circuit: 1.25 dBm a tone
    assert model.iip3_dbm(A1, A3, 100.0 + 0j) == pytest.approx(1.249, abs=1e-3)
    assert fitted["iip3_dbm"] == pytest.approx(1.249, abs=0.1)
    assert fitted["product_slope"] == pytest.approx(3.0, abs=1e-6)
    # two tones compress 4.77 dB sooner than one: -13.16 dBm a tone
    assert expected_p1db() == pytest.approx(-13.157, abs=1e-3)
    p1db = records.compression_point(records.TONE_DBM, carrier - records.TONE_DBM)
    assert p1db == pytest.approx(-13.157, abs=0.01)


def test_product_on_a_floor_fails():
    carrier, _ = two_tone_cubic(records.TONE_DBM)
    floor = np.full(records.TONE_DBM.size, -150.0)
    with pytest.raises(MeasurementError, match="slopes"):
        records.intercept(records.TONE_DBM, carrier, floor)


def test_no_compression_in_the_sweep_fails():
    with pytest.raises(MeasurementError, match="no 1 dB point"):
        records.compression_point(records.TONE_DBM, np.full(records.TONE_DBM.size, 15.0))


# parameters

def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text(parameter_text())
    values = records.read_parameters(path, records.model_parameter_names())
    assert values["a3"] == A3 and values["rin"] == 100


@pytest.mark.parametrize("changes, message", [
    (dict(ycor=None), "no value for ycor"),
    (dict(av="7.3x"), "not a number"),
    (dict(gain=3), "not a parameter"),
    (dict(a3="nan"), "not finite"),
])
def test_garbled_parameters_fail(tmp_path, changes, message):
    path = tmp_path / "model_parameters.txt"
    path.write_text(parameter_text(**changes))
    with pytest.raises(MeasurementError, match=message):
        records.read_parameters(path, records.model_parameter_names())


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        records.read_parameters(tmp_path / "model_parameters.txt", records.model_parameter_names())


# whole script on the compiled model

def run_script(root, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--out", str(out)],
                          capture_output=True, text=True, timeout=600)


def corners(tmp_path, text):
    root = tmp_path / "model"
    for corner in records.CORNERS:
        (root / corner).mkdir(parents=True)
        (root / corner / "model_parameters.txt").write_text(text)
    return root


def test_script_on_a_resistive_cubic(tmp_path):
    out = tmp_path / "records"
    result = run_script(corners(tmp_path, parameter_text()), out)
    assert result.returncode == 0, result.stdout + result.stderr

    figures = dict(line.split(" = ") for line in (out / "compression_tt.txt").read_text().splitlines()
                   if " = " in line)
    assert float(figures["iip3_dbm"]) == pytest.approx(1.249, abs=0.15)
    assert float(figures["p1db_dbm"]) == pytest.approx(-13.157, abs=0.05)

    # |S21| = 2 sqrt(100/50) av |H| (1/2)(1/2) = av |H| / sqrt(2): 16.99 dB at the resonance less the
    # pole's 0.50 dB; a 100 ohm shunt noise current gives F = 2
    table = np.loadtxt(out / "gain_nf_ss_cold.csv", delimiter=",", skiprows=2)
    shape = np.abs(model.band_shape(table[:, 0], RESONANCE, QUALITY, POLE))
    assert table[:, 1] == pytest.approx(20 * np.log10(A1 / np.sqrt(2) * shape), abs=0.01)
    assert np.interp(RESONANCE, table[:, 0], table[:, 1]) == pytest.approx(16.99 - 0.50, abs=0.01)
    assert table[:, 2] == pytest.approx(3.0103, abs=0.01)
    assert "extrapolation" in result.stdout


def test_script_fails_on_a_garbled_corner(tmp_path):
    root = corners(tmp_path, parameter_text())
    (root / "ff_cold" / "model_parameters.txt").write_text(parameter_text(av="seven"))
    result = run_script(root, tmp_path / "records")
    assert result.returncode != 0
    assert "ff_cold" in result.stderr


def test_script_fails_on_a_missing_corner(tmp_path):
    root = corners(tmp_path, parameter_text())
    (root / "ss_hot" / "model_parameters.txt").unlink()
    result = run_script(root, tmp_path / "records")
    assert result.returncode != 0
    assert "no such file" in result.stderr
