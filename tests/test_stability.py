import shutil
import subprocess

import numpy as np
import pytest

from meas import stability
from meas.wrdata import MeasurementError, read

FREQUENCY = np.logspace(2, 10, 401)

# a VCCS loop: node c controls g1, which pulls current out of node b, and rf feeds b back to c
TOY = """.subckt toy vss
g1 b vss c vss 1m
rb b vss 10k
cb b vss 10p
rf b c 5k
ra c vss 20k
ca c vss 2p
.ends toy"""


def toy_gain(frequency):
    s = 2j * np.pi * frequency
    zb = 1 / (1 / 10e3 + s * 10e-12)
    za = 1 / (1 / 20e3 + s * 2e-12)
    return 1e-3 / (1 / zb + 1 / (5e3 + za)) * za / (5e3 + za)


def two_pole(gain, pole1, pole2):
    s = 1j * FREQUENCY
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 solved for w^2 as a quadratic, the margin from the two poles' lag
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    w = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - np.degrees(np.arctan(w / pole1) + np.arctan(w / pole2)), w


def test_two_pole_known_margin():
    pm, ugf = stability.margin(FREQUENCY, two_pole(1000, 1e3, 1e6))
    expected_pm, expected_ugf = two_pole_margin(1000, 1e3, 1e6)
    assert pm == pytest.approx(expected_pm, abs=0.2)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    # twice the gain moves the margin by more than ten tolerances
    assert abs(stability.margin(FREQUENCY, two_pole(2000, 1e3, 1e6))[0] - pm) > 2


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError):
        stability.margin(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        stability.margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))


def test_unilateral_loop_from_probe_runs():
    # driver: current g v_in into a load y_out; input side: admittance y_in
    s = 2j * np.pi * FREQUENCY
    g, y_out, y_in = 1e-3, 1e-5 + s * 1e-12, 2e-6 + s * 50e-15
    v_in = y_out / (y_out + y_in + g)
    v_out = v_in - 1
    # current run: one ampere into the output side, ngspice's branch current runs the other way
    node = 1 / (y_out + y_in + g)
    probe = -y_in * node
    expected = g / (y_out + y_in)
    assert np.allclose(stability.loop_gain(v_out, v_in, probe), expected, rtol=1e-9)


def test_break_splices_probe_at_the_pin():
    cut = stability.Break("toy", "toy", "x1", "g1", 2)
    lines, net = stability.break_loop(stability.subcircuits(TOY)["toy"], cut)
    assert net == "c"
    assert "g1 b vss toy_input vss 1m" in lines
    assert "vtoy_probe toy_input c dc 0 ac 0" in lines
    assert lines[-1] == ".ends toy"


def test_break_of_missing_instance_fails():
    cut = stability.Break("toy", "toy", "x1", "g9", 2)
    with pytest.raises(MeasurementError):
        stability.break_loop(stability.subcircuits(TOY)["toy"], cut)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(MeasurementError):
        stability.results(tmp_path)
    name = stability.CASES[0][1]
    (tmp_path / f"{name}_voltage.txt").write_text("1e2 0.5 0 1e2 nan 0\n1e3 0.5 0 1e3 garbled 0\n")
    (tmp_path / f"{name}_current.txt").write_text("1e2 0 0\n1e3 0 0\n")
    with pytest.raises(MeasurementError):
        stability.results(tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
@pytest.mark.parametrize("instance, pin", [("g1", 2), ("rf", 0)])
def test_toy_loop_in_ngspice(tmp_path, instance, pin):
    cut = stability.Break("toy", "toy", "x1", instance, pin)
    lines, net = stability.break_loop(stability.subcircuits(TOY)["toy"], cut)
    deck = ["toy loop"] + lines + ["x1 0 toy", ".control"]
    deck += stability.injection_lines("x1", "toy", net, "toy") + [".endc", ".end"]
    (tmp_path / "toy.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, check=True)
    frequency, sides = read(tmp_path / "toy_voltage.txt", ["out", "in"], complex_values=True)
    _, probe = read(tmp_path / "toy_current.txt", ["probe"], complex_values=True)
    gain = stability.loop_gain(sides["out"], sides["in"], probe["probe"])
    assert np.allclose(gain, toy_gain(frequency), rtol=1e-4)
    pm, ugf = stability.margin(frequency, gain)
    assert pm == pytest.approx(stability.margin(frequency, toy_gain(frequency))[0], abs=0.01)
