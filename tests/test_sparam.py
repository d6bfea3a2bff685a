import numpy as np
import pytest

from meas import sparam
from meas.wrdata import MeasurementError, check_trim, read

FREQUENCY = np.linspace(0.1e9, 10e9, 100)


def pad(s11=0.1, s21=0.5, s12=0.5, s22=0.2, frequency=FREQUENCY):
    ones = np.ones_like(frequency)
    return sparam.network(frequency, s11 * ones, s21 * ones, s12 * ones, s22 * ones)


def test_attenuator_known_figures():
    figures = sparam.figures(pad())
    # K = (1 - 0.01 - 0.04 + 0.23^2) / (2 * 0.25), |Delta| = |0.02 - 0.25|
    assert figures["k_min"] == pytest.approx(2.0058, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.23, abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)


def test_ports_not_swapped():
    figures = sparam.figures(pad(s11=0.2, s22=0.1, s21=0.4, s12=0.05))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.2))
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(0.4))


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_band_either_order(rising):
    s11 = np.linspace(0.05, 0.4, FREQUENCY.size)
    s21 = np.linspace(4.0, 2.0, FREQUENCY.size)
    if not rising:
        s11, s21 = s11[::-1].copy(), s21[::-1].copy()
    net = sparam.network(FREQUENCY, s11, s21, 0.01 * np.ones_like(s11), 0.1 * np.ones_like(s11))
    figures = sparam.figures(net)
    band = (FREQUENCY >= 0.7e9) & (FREQUENCY <= 1.4e9)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(s11[band].max()))
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(s21[band].min()))
    # out of band the match is far worse, and must not count
    assert figures["s11_max_db"] < 20 * np.log10(max(s11[0], s11[-1]))


@pytest.mark.parametrize("bad_first", [True, False])
def test_stability_worst_over_span(bad_first):
    s12 = np.full(FREQUENCY.size, 0.05)
    s12[5 if bad_first else -5] = 0.9
    net = sparam.network(FREQUENCY, 0.1 * np.ones_like(s12), 2.0 * np.ones_like(s12), s12,
                         0.2 * np.ones_like(s12))
    figures = sparam.figures(net)
    # at the bad point K = (1 - 0.01 - 0.04 + 1.78^2) / (2 * 1.8), elsewhere 4.78
    assert figures["k_min"] == pytest.approx(1.1440, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(1.78, abs=1e-9)


def test_band_not_covered_fails():
    with pytest.raises(MeasurementError):
        sparam.figures(pad(frequency=np.linspace(0.8e9, 10e9, 50)))


def test_resistive_network_file():
    # series 10 ohm, shunt 200 ohm, series 20 ohm between a 100 ohm and a 50 ohm port;
    # tests/cases/sparam_tee.txt is written by ngspice from tests/cases/sparam_tee.sp
    frequency, s = read("tests/cases/sparam_tee.txt", ["s11", "s21", "s12", "s22"], complex_values=True)
    zin = 10 + 200 * 70 / 270
    assert s["s11"][0].real == pytest.approx((zin - 100) / (zin + 100), abs=1e-6)
    zout = 20 + 200 * 110 / 310
    assert s["s22"][0].real == pytest.approx((zout - 50) / (zout + 50), abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "none.txt", ["s11"], complex_values=True)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read("tests/cases/sparam_garbled.txt", ["s11", "s21", "s12", "s22"], complex_values=True)


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1e8 0.1 0 1e8 0.5\n2e8 0.1 0 2e8 0.5 0\n")
    with pytest.raises(MeasurementError):
        read(path, ["s11", "s21"], complex_values=True)


def test_merged_sweeps_sorted_without_repeats():
    band = (np.array([0.7e9, 1.0e9, 1.4e9]), {"s11": np.array([1, 2, 3])})
    wide = (np.array([0.1e9, 1.0e9, 10e9]), {"s11": np.array([4, 5, 6])})
    frequency, values = sparam.merged(band, wide)
    assert list(frequency) == [0.1e9, 0.7e9, 1.0e9, 1.4e9, 10e9]
    assert list(values["s11"]) == [4, 1, 2, 3, 6]


def test_last_line_cut_inside_a_number_fails(tmp_path):
    # a file cut off at "1.5034e-0" would otherwise read nine decades off
    path = tmp_path / "cut.txt"
    path.write_text("1e9 1.0e-09\n1.1e9 1.5034e-0")
    with pytest.raises(MeasurementError, match="cut off"):
        read(path, ["onoise"])


def test_trim_search_checked():
    check_trim("trim_code = 31\n", "log")
    with pytest.raises(MeasurementError, match="did not finish"):
        check_trim("op done\n", "log")
    with pytest.raises(MeasurementError, match="end of the code range"):
        check_trim("trim_code = 0\ntrim code at the bottom of the range\n", "log")


BAND = np.linspace(0.7e9, 1.4e9, 36)


def held_sweep(s21, frequency=BAND):
    ones = np.ones_like(frequency)
    return frequency, {"s11": 0.1 * ones, "s21": s21 * ones, "s12": 0.01 * ones, "s22": 0.2 * ones}


@pytest.mark.parametrize("order", [[4.0, 3.0, 2.0, 5.0], [5.0, 2.0, 3.0, 4.0]])
def test_held_worst_of_the_sweeps(order):
    assert sparam.held_s21_min_db([held_sweep(v) for v in order]) == pytest.approx(20 * np.log10(2.0))


def test_held_worst_inside_the_band_only():
    frequency = np.linspace(0.5e9, 1.6e9, 56)
    s21 = np.where((frequency >= 0.7e9) & (frequency <= 1.4e9), 3.0, 0.5)
    sweeps = [held_sweep(s21, frequency)] + [held_sweep(4.0)] * 3
    assert sparam.held_s21_min_db(sweeps) == pytest.approx(20 * np.log10(3.0))


def test_held_wrong_count_fails():
    with pytest.raises(MeasurementError, match="expected 4"):
        sparam.held_s21_min_db([held_sweep(3.0)] * 3)


def test_held_band_not_covered_fails():
    sweeps = [held_sweep(3.0, np.linspace(0.8e9, 1.4e9, 30))] + [held_sweep(3.0)] * 3
    with pytest.raises(MeasurementError):
        sparam.held_s21_min_db(sweeps)


def conditions(temps, supplies):
    return "".join(f"sweep_temp_{n} = {t}\nsweep_supply_{n} = {v}\n"
                   for n, (t, v) in enumerate(zip(temps, supplies)))


def test_held_sweeps_at_the_corner_pass():
    sparam.check_sweep_conditions(conditions([85] * 4, [1.71] * 4), 85.0, 1.71)


@pytest.mark.parametrize("temps, supplies", [
    ([85, 85, -20, 85], [1.71] * 4),   # a sweep left at a trim's temperature
    ([85] * 4, [1.71, 1.89, 1.71, 1.71]),   # a sweep left at a trim's supply
])
def test_held_sweep_off_the_corner_fails(temps, supplies):
    with pytest.raises(MeasurementError, match="not the corner's"):
        sparam.check_sweep_conditions(conditions(temps, supplies), 85.0, 1.71)


def test_held_sweep_condition_missing_or_garbled_fails():
    log = conditions([85] * 4, [1.71] * 4)
    with pytest.raises(MeasurementError, match="expected 1"):
        sparam.check_sweep_conditions(log.replace("sweep_temp_2 = 85\n", ""), 85.0, 1.71)
    with pytest.raises(MeasurementError, match="not a number"):
        sparam.check_sweep_conditions(log.replace("sweep_supply_1 = 1.71", "sweep_supply_1 = 1.7x1"), 85.0, 1.71)


def test_held_missing_sweep_file_fails(tmp_path, monkeypatch):
    for hold in (0, 1, 3):
        (tmp_path / f"sparam_held_{hold}.txt").write_text("")
    (tmp_path / "run.log").write_text(conditions([85] * 4, [1.71] * 4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    with pytest.raises(MeasurementError, match="expected 4"):
        sparam.main_held()
