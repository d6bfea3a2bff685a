import shutil
import subprocess

import numpy as np
import pytest

from meas import stability
from meas.wrdata import MeasurementError, read

FREQUENCY = np.logspace(2, 10, 401)
FEEDBACK_FREQUENCY = np.logspace(8, 10, 401)

# a VCCS loop: node c controls g1, which pulls current out of node b, and rf feeds b back to c
TOY = """.subckt toy vss
g1 b vss c vss 1m
rb b vss 10k
cb b vss 10p
rf b c 5k
ra c vss 20k
ca c vss 2p
.ends toy"""


# lna_core as an extraction writes it: Cf split in two, renumbered, inner nets in lower case
CORE = """.subckt lna_core G LD X VSS
X0 G fb VSS sky130_fd_pr__res_high_po w=1.41 l=12.8
X1 fb LD sky130_fd_pr__cap_mim_m3_1 l=25.64
+ w=25.64
X2 LD fb sky130_fd_pr__cap_mim_m3_1 l=25.64 w=25.64
X3 X VSS sky130_fd_pr__cap_mim_m3_1 l=20.34 w=20.34
C0 fb VSS 1.2e-15
.ends lna_core"""

RF_BREAK = next(cut for cut in stability.BREAKS if cut.loop == "rf")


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
    lines, nodes = stability.break_loop(stability.subcircuits(TOY)["toy"], cut)
    assert nodes == ("c", "toy_input")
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


def toy_loop(folder, cut):
    lines, nodes = stability.break_loop(stability.subcircuits(TOY)["toy"], cut)
    deck = ["toy loop"] + lines + ["x1 0 toy", ".control"]
    deck += stability.injection_lines("x1", "toy", nodes, "toy") + [".endc", ".end"]
    (folder / "toy.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, check=True)
    frequency, sides = read(folder / "toy_voltage.txt", ["out", "in"], complex_values=True)
    _, probe = read(folder / "toy_current.txt", ["probe"], complex_values=True)
    return frequency, stability.loop_gain(sides["out"], sides["in"], probe["probe"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
@pytest.mark.parametrize("instance, pin, returning", [("g1", 2, False), ("rf", 0, False), ("rf", 1, True)])
def test_toy_loop_in_ngspice(tmp_path, instance, pin, returning):
    # rf's pin 1 is on the side where the loop's signal returns, as Cf's top plate is on FB
    cut = stability.Break("toy", "toy", "x1", instance, pin, returning)
    frequency, gain = toy_loop(tmp_path, cut)
    assert np.allclose(gain, toy_gain(frequency), rtol=1e-4)
    pm, ugf = stability.margin(frequency, gain)
    assert pm == pytest.approx(stability.margin(frequency, toy_gain(frequency))[0], abs=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_toy_return_side_taken_as_input_misreads(tmp_path):
    # With no reverse transmission, T = y21 / (y11 + y22) at the cut. Swapping the sides
    # swaps y12 and y21 and gives -T / (1 + 2T): the sign and the size both go wrong.
    frequency, gain = toy_loop(tmp_path, stability.Break("toy", "toy", "x1", "rf", 1))
    expected = toy_gain(frequency)
    assert np.allclose(gain, -expected / (1 + 2 * expected), rtol=1e-4)
    assert not np.allclose(gain, expected, rtol=0.1)


def test_cf_cut_by_net_and_kind():
    lines, nodes = stability.break_loop(stability.subcircuits(CORE)["lna_core"], RF_BREAK)
    assert nodes == ("rf_return", "fb")
    assert "X1 rf_return LD sky130_fd_pr__cap_mim_m3_1 l=25.64 w=25.64" in lines
    assert "X2 LD rf_return sky130_fd_pr__cap_mim_m3_1 l=25.64 w=25.64" in lines
    # Rf, the load cap and the wire's own capacitance stay where they were
    assert "X0 G fb VSS sky130_fd_pr__res_high_po w=1.41 l=12.8" in lines
    assert "X3 X VSS sky130_fd_pr__cap_mim_m3_1 l=20.34 w=20.34" in lines
    assert "C0 fb VSS 1.2e-15" in lines
    assert "vrf_probe fb rf_return dc 0 ac 0" in lines
    assert "irf_probe 0 rf_return dc 0 ac 0" in lines
    assert lines[-1] == ".ends lna_core"


@pytest.mark.parametrize("text", [
    CORE.replace("X1 fb LD", "X1 fx LD").replace("X2 LD fb", "X2 LD fx"),
    CORE.replace("cap_mim_m3_1 l=25.64", "res_high_po l=25.64"),
])
def test_core_without_fb_cap_fails(text):
    with pytest.raises(MeasurementError):
        stability.break_loop(stability.subcircuits(text)["lna_core"], RF_BREAK)


def tank(frequency, gain, centre=0.7e9, quality=3.0):
    """A tank's band-pass response, gain at the centre and zero phase there."""
    x = frequency / centre
    return gain * (1j * x / quality) / (1 - x * x + 1j * x / quality)


def test_feedback_resonant_loop_known_margin():
    # Two poles placed so that T crosses 180 degrees at six times the tank's centre
    centre, quality, crossing = 0.7e9, 3.0, 6.0
    tank_phase = np.degrees(np.angle(tank(crossing * centre, 1.0, centre, quality)))
    pole = crossing / np.tan(np.radians((180 + tank_phase) / 2))

    def gain(frequency, size):
        return tank(frequency, size, centre, quality) / (1 + 1j * frequency / (pole * centre)) ** 2

    at_crossing = abs(gain(crossing * centre, 0.8))
    dense = np.logspace(8, 10, 200001)
    peak_db, gain_margin_db, phase_margin = stability.feedback(FEEDBACK_FREQUENCY, gain(FEEDBACK_FREQUENCY, 0.8))
    assert phase_margin is None
    assert peak_db == pytest.approx(20 * np.log10(np.abs(gain(dense, 0.8)).max()), abs=0.01)
    assert peak_db < 0
    assert gain_margin_db == pytest.approx(-20 * np.log10(at_crossing), abs=0.05)
    assert gain_margin_db == pytest.approx(33.35, abs=0.1)

    # half the gain, or the opposite sign, reads far off
    assert stability.feedback(FEEDBACK_FREQUENCY, gain(FEEDBACK_FREQUENCY, 0.4))[1] > gain_margin_db + 5.9
    assert stability.feedback(FEEDBACK_FREQUENCY, -gain(FEEDBACK_FREQUENCY, 0.8))[1] < 3


def test_feedback_without_phase_crossing_uses_peak():
    peak_db, gain_margin_db, phase_margin = stability.feedback(FEEDBACK_FREQUENCY, tank(FEEDBACK_FREQUENCY, 0.5))
    assert peak_db == pytest.approx(-6.02, abs=0.01)
    assert gain_margin_db == pytest.approx(6.02, abs=0.01)
    assert phase_margin is None


def crossing_tank(frequency, lag_above):
    """Twice a tank's gain with an all-pass lag on one side of the centre, |T| = 1 at known points."""
    x = frequency / 1e9
    lag = x / 2 if lag_above else 1 / (2 * x)
    allpass = (1 - 1j * lag) / (1 + 1j * lag)
    return tank(frequency, 2.0, centre=1e9) * (allpass if lag_above else np.conj(allpass))


@pytest.mark.parametrize("lag_above", [True, False])
def test_feedback_crossing_takes_worst_edge(lag_above):
    # |tank| = 1/2 where 3 (x - 1/x) = +-sqrt(3): the tank's phase is -+60 degrees there
    upper = (np.sqrt(3) / 3 + np.sqrt(1 / 3 + 4)) / 2
    crossing = upper if lag_above else 1 / upper
    lag = 2 * np.degrees(np.arctan(upper / 2))
    peak_db, gain_margin_db, (pm, ugf) = stability.feedback(FEEDBACK_FREQUENCY,
                                                             crossing_tank(FEEDBACK_FREQUENCY, lag_above))
    assert pm == pytest.approx(180 - 60 - lag, abs=0.5)
    assert ugf == pytest.approx(crossing * 1e9, rel=0.005)
    assert peak_db == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_feedback_gain_margin_takes_worst_turn(rising):
    # phase -360 deg a decade, through +180 at u = -0.4985 and -180 at u = 0.5015
    u = np.log10(FEEDBACK_FREQUENCY / 1e9)
    slope = 0.25 if rising else -0.25
    gain = 0.5 * 10 ** (slope * u) * np.exp(-1j * np.radians(360 * (u - 0.0015)))
    turns = np.array([-0.4985, 0.5015])
    expected = -20 * np.log10(0.5 * 10 ** (slope * turns)).max()
    peak_db, gain_margin_db, phase_margin = stability.feedback(FEEDBACK_FREQUENCY, gain)
    assert gain_margin_db == pytest.approx(expected, abs=0.01)
    assert phase_margin is None


def test_feedback_above_one_at_an_end_fails():
    with pytest.raises(MeasurementError):
        stability.feedback(FEEDBACK_FREQUENCY, tank(FEEDBACK_FREQUENCY, 2.0, centre=0.11e9, quality=0.3))
    with pytest.raises(MeasurementError):
        stability.feedback(FEEDBACK_FREQUENCY, np.full(FEEDBACK_FREQUENCY.size, 1.5 + 0j))


def write_case(folder, name, frequency, gain):
    # a probe that draws no current leaves T = -v_out / v_in
    voltage = np.column_stack([frequency, -gain.real, -gain.imag, frequency, np.ones_like(frequency),
                               np.zeros_like(frequency)])
    current = np.column_stack([frequency, np.zeros_like(frequency), np.zeros_like(frequency)])
    np.savetxt(folder / f"{name}_voltage.txt", voltage)
    np.savetxt(folder / f"{name}_current.txt", current)


@pytest.mark.parametrize("crossing", [True, False])
def test_feedback_joins_phase_margin_only_where_it_crosses(tmp_path, crossing):
    for loop, name, _ in stability.CASES:
        if loop in stability.FEEDBACK:
            gain = crossing_tank(FEEDBACK_FREQUENCY, True) if crossing else tank(FEEDBACK_FREQUENCY, 0.5)
            write_case(tmp_path, name, FEEDBACK_FREQUENCY, gain)
        else:
            write_case(tmp_path, name, FREQUENCY, two_pole(100, 1e3, 1e6))
    values = stability.figures(tmp_path)
    bias_pm = two_pole_margin(100, 1e3, 1e6)[0]
    assert values["feedback_peak_db"] == pytest.approx(20 * np.log10(2 if crossing else 0.5), abs=0.01)
    if crossing:
        assert values["phase_margin_deg"] == pytest.approx(values["feedback_pm_deg"])
        assert values["phase_margin_deg"] < bias_pm - 20
    else:
        assert "feedback_pm_deg" not in values
        assert values["feedback_gain_margin_db"] == pytest.approx(6.02, abs=0.01)
        assert values["phase_margin_deg"] == pytest.approx(bias_pm, abs=0.2)
