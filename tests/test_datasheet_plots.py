import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import noise
from meas.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
SPEC = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

FIGURES = ["lna_sparam.png", "lna_noise.png", "lna_calibration.png", "lna_trim_error.png", "lna_compression.png"]


def write_wrdata(path, sweep, vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for values in vectors:
        columns.append(sweep)
        if np.iscomplexobj(values):
            columns += [values.real, values.imag]
        else:
            columns.append(values)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_calibration(path, code, done_s, vdd=1.8):
    """Bits that take the code at 2 us, DONE rising over 10 ns from done_s, core current 4 mA."""
    time = np.linspace(0, 5e-6, 2501)
    bits = [np.where(time >= 2e-6, vdd * ((code >> bit) & 1), 0.0) for bit in range(5, -1, -1)]
    done = np.clip((time - done_s) / 10e-9, 0, 1) * vdd
    write_wrdata(path, time, [done] + bits + [np.full(time.size, 4e-3)])


def inputs(tmp_path):
    spec = tmp_path / "spec"
    frequency = np.geomspace(0.1e9, 10e9, 21)
    band = np.linspace(0.7e9, 1.4e9, 8)
    density = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 100 * 2) * np.ones(band.size)
    for corner in plots.CORNERS:
        s = [np.full(frequency.size, value, dtype=complex) for value in (0.3, -5.0, 0.01, 0.2)]
        write_wrdata(spec / "sparam" / corner / "sparam_wide.txt", frequency, s)
        write_wrdata(spec / "noise" / corner / "noise.txt", band, [density])
        ratios = tmp_path / "mismatch" / corner / "ratios.txt"
        ratios.parent.mkdir(parents=True)
        ratios.write_text("0.99\n1.01\n1.03\n")
    write_calibration(spec / "whole" / "tt" / "calibration.txt", 26, 2.5e-6)

    records = tmp_path / "records"
    records.mkdir()
    level = np.arange(-40.0, -9.0, 2.0)
    rows = "".join(f"{p},{p + 15},{3 * p + 10},15\n" for p in level)
    (records / "compression_tt.csv").write_text(
        "# test\ninput_dbm_per_tone,output_dbm_per_tone,im3_dbm,gain_db\n" + rows)
    (records / "compression_tt.txt").write_text(
        "iip3_dbm = 2.5\np1db_dbm = -12\ncarrier_slope = 1\ncarrier_offset_dbm = 15\n"
        "product_slope = 3\nproduct_offset_dbm = 10\n")
    return spec, records, tmp_path / "mismatch"


def run_script(spec, records, mismatch, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), "--records", str(records),
                           "--mismatch", str(mismatch), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)


# calibration reading

def test_calibration_code_and_done(tmp_path):
    path = tmp_path / "calibration.txt"
    write_calibration(path, 0b101001, 2.5e-6)
    time, code, core_ma, done_s = plots.calibration(path)
    assert code[-1] == 41 and code[0] == 0
    # DONE passes half of 1.8 V halfway up its 10 ns ramp
    assert done_s == pytest.approx(2.505e-6, abs=0.05e-9)
    assert core_ma[-1] == pytest.approx(4.0)


def test_calibration_without_done_fails(tmp_path):
    path = tmp_path / "calibration.txt"
    write_calibration(path, 26, 9e-6)
    with pytest.raises(MeasurementError, match="DONE never rises"):
        plots.calibration(path)


def test_ratio_errors_in_percent(tmp_path):
    path = tmp_path / "ratios.txt"
    path.write_text("0.95\n1.02\n")
    assert plots.ratio_errors(path) == pytest.approx([-5.0, 2.0])


@pytest.mark.parametrize("text", ["0.99\nnan\n", "1.01\n", "0.99\n1.0x\n", ""])
def test_garbled_ratios_fail(tmp_path, text):
    path = tmp_path / "ratios.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        plots.ratio_errors(path)


# whole script

def test_all_figures_drawn(tmp_path):
    spec, records, mismatch = inputs(tmp_path)
    out = tmp_path / "doc"
    result = run_script(spec, records, mismatch, out)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in FIGURES:
        assert (out / name).stat().st_size > 5000


@pytest.mark.parametrize("damage", ["missing_corner", "garbled_noise", "short_records", "no_done"])
def test_damaged_input_draws_nothing(tmp_path, damage):
    spec, records, mismatch = inputs(tmp_path)
    if damage == "missing_corner":
        (spec / "sparam" / "ff_cold" / "sparam_wide.txt").unlink()
    elif damage == "garbled_noise":
        path = spec / "noise" / "ss_hot" / "noise.txt"
        path.write_text(path.read_text().replace("e+08", "e+0x", 1))
    elif damage == "short_records":
        (records / "compression_tt.txt").write_text("iip3_dbm = 2.5\n")
    else:
        write_calibration(spec / "whole" / "tt" / "calibration.txt", 26, 9e-6)
    out = tmp_path / "doc"
    result = run_script(spec, records, mismatch, out)
    assert result.returncode != 0
    assert not out.exists() or not any(out.iterdir())
