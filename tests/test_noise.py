import shutil
import subprocess

import numpy as np
import pytest

from meas import noise
from meas.wrdata import MeasurementError, read

FREQUENCY = np.linspace(0.7e9, 1.4e9, 15)


def density(factor, ohms=100.0):
    return np.sqrt(4 * noise.BOLTZMANN * noise.T0 * ohms * factor)


def test_shunt_resistor_known_figure():
    # a 100 ohm shunt at T0 across a noiseless input: F = 1 + Rs/Rp = 2
    figures = noise.figures(FREQUENCY, density(2.0) * np.ones_like(FREQUENCY))
    assert figures["nf_max_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["nf_1g05_db"] == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_band_either_order(rising):
    factors = np.linspace(1.5, 2.5, FREQUENCY.size)
    if not rising:
        factors = factors[::-1].copy()
    figures = noise.figures(FREQUENCY, density(factors))
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(2.5))


def test_factor_below_one_fails():
    with pytest.raises(MeasurementError):
        noise.figures(FREQUENCY, density(0.5) * np.ones_like(FREQUENCY))


def test_band_not_covered_fails():
    with pytest.raises(MeasurementError):
        noise.figures(FREQUENCY[:5], density(2.0) * np.ones(5))


@pytest.mark.parametrize("celsius", [-20, 27, 85])
def test_ngspice_source_at_t0(tmp_path, celsius):
    # ngspice 45 reads a resistor's instance temp 27 degrees high in .noise, so the
    # benches give the source temp=-10.15 to hold it at 290 K at every corner
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "shunt.sp"
    deck.write_text(
        "shunt resistor noise\n"
        ".option num_threads=1\n"
        "vsrc src 0 dc 0 ac 1\n"
        "rsrc src in 100 temp=-10.15\n"
        "rshunt in 0 100 temp=-10.15\n"
        f".temp {celsius}\n"
        "e1 out 0 in 0 1\n"
        "rload out 0 50 noisy=0\n"
        ".control\n"
        "noise v(out) vsrc lin 15 0.7G 1.4G\n"
        "setplot noise1\n"
        "wrdata noise.txt inoise_spectrum\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    frequency, vectors = read(tmp_path / "noise.txt", ["inoise"])
    figures = noise.figures(frequency, vectors["inoise"])
    assert figures["nf_max_db"] == pytest.approx(3.0103, abs=0.01)
