import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model
from meas.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"
FOUR_KT0 = 4 * model.BOLTZMANN * model.T0


# cubic amplifier

def test_iip3_of_a_known_cubic():
    # y = 10 v - 0.3 v^3: port amplitude sqrt(4/3 * 10/0.3) = 6.667 V; a matched 100 ohm
    # source needs twice that open-circuit, 13.33 V, so 13.33^2 / 800 = 0.2222 W = 23.47 dBm
    assert model.iip3_dbm(10.0, -0.3, 100.0 + 0j) == pytest.approx(23.468, abs=1e-3)


def test_iip3_needs_a_cubic_term():
    with pytest.raises(MeasurementError):
        model.iip3_dbm(10.0, 0.0, 100.0 + 0j)


@pytest.mark.parametrize("a3", [-0.3, 0.3])
def test_cubic_ratio_from_a_sampled_cubic(a3):
    a1, amplitude, phase = 2.0, 0.05, 0.7
    time = np.linspace(0, 5 / model.CENTRE_HZ, 5 * 256 + 1)
    v = amplitude * np.cos(2 * np.pi * model.CENTRE_HZ * time + phase)
    i = a1 * v + a3 * v**3
    ratio = model.cubic_ratio(model.phasor(time, v, model.CENTRE_HZ), model.phasor(time, i, model.CENTRE_HZ),
                              model.phasor(time, i, 3 * model.CENTRE_HZ))
    # the fundamental also carries 3/4 a3 A^2, which moves the ratio by that share
    assert ratio == pytest.approx(a3 / (a1 + 0.75 * a3 * amplitude**2), rel=1e-6)


def test_phasor_needs_whole_periods():
    time = np.linspace(0, 2.5 / model.CENTRE_HZ, 321)
    with pytest.raises(MeasurementError):
        model.phasor(time, np.cos(2 * np.pi * model.CENTRE_HZ * time), model.CENTRE_HZ)


def test_two_tone_relation():
    # carriers 30 dB above the products give IIP3 15 dB above the tones
    fundamentals = [1.0, 1.0j]
    products = [10**(-30 / 20), -10**(-30 / 20)]
    assert model.two_tone_iip3_dbm(-30.0, fundamentals, products) == pytest.approx(-15.0)


@pytest.mark.parametrize("levels", [(-1e-3, -4e-3), (-4e-3, -1e-3)])
def test_hd3_slope_either_order(levels):
    # a ratio four times larger over a 6 dB step is 12 dB more than a cubic gives
    slope = model.hd3_slope(list(levels))
    expected = 2 + 20 * np.log10(levels[1] / levels[0]) / (model.TONE_DBM[1] - model.TONE_DBM[0])
    assert slope == pytest.approx(expected)
    assert abs(slope - 2) == pytest.approx(2.0, abs=0.01)


# noise

def test_noise_of_a_shunt_resistor():
    # 100 ohm across the input: in^2 = 4kT0/100 alone, F = 2 from 100 ohm
    in2 = FOUR_KT0 / 100
    assert model.model_noise_factor(0.0, in2, 0.0, 100.0) == pytest.approx(2.0)


def test_correlated_noise_known_answer():
    # in = -0.005 S x en cancels half of en from a 100 ohm source: F = 1 + (1 - 0.5)^2 = 1.25
    assert model.model_noise_factor(FOUR_KT0 * 100, 0.0, -0.005, 100.0) == pytest.approx(1.25)
    assert model.model_noise_factor(FOUR_KT0 * 100, 0.0, 0.005, 100.0) == pytest.approx(3.25)


def test_noise_sources_round_trip():
    en2, in2, ycor = 4e-19, 2e-23, -3e-3
    resistances = [50.0, 100.0, 200.0]
    factors = [model.model_noise_factor(en2, in2, ycor, r) for r in resistances]
    fitted = model.noise_sources(resistances, factors)
    assert fitted == pytest.approx((en2, in2, ycor), rel=1e-6, abs=0)
    assert model.noise_sources(resistances[::-1], factors[::-1]) == pytest.approx((en2, in2, ycor), rel=1e-6, abs=0)


def test_noise_sources_refuse_two_points():
    with pytest.raises(MeasurementError):
        model.noise_sources([50.0, 100.0], [1.5, 1.4])


def test_noise_sources_refuse_negative_noise():
    # a 100 ohm shunt gives F = 1.5, 2 and 3; a lower F at 50 ohm than the shunt alone needs en^2 < 0
    with pytest.raises(MeasurementError):
        model.noise_sources([50.0, 100.0, 200.0], [1.3, 2.0, 3.0])


# ports

def test_series_rlc_known_answer():
    frequency = np.linspace(0.7e9, 1.4e9, 29)
    omega = 2 * np.pi * frequency
    impedance = 80 + 1j * omega * 20e-9 + 1 / (1j * omega * 1.5e-12)
    assert model.series_rlc(frequency, impedance) == pytest.approx((80.0, 20e-9, 1.5e-12), rel=1e-6, abs=0)


def lossy_tank(frequency, resistance=80.0, resonance=0.95e9, quality=2.0):
    # a parallel R-L-C, whose reactance falls through its resonance, as the feedback adds at the input
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * resonance
    inductance, capacitance = resistance / (quality * omega0), quality / (resistance * omega0)
    return 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)


def double_tuned(frequency):
    return 50 + 1 / (1j * 2 * np.pi * frequency * 6e-12) + lossy_tank(frequency)


def test_series_rlc_of_a_double_tuned_input_is_exact_at_the_centre():
    frequency = np.linspace(0.7e9, 1.4e9, 29)
    impedance = double_tuned(frequency)
    resistance, inductance, capacitance = model.series_rlc(frequency, impedance)
    centre = model.centre_value(frequency, impedance)
    assert inductance == 0
    assert model.series_impedance(model.CENTRE_HZ, resistance, inductance, capacitance) == pytest.approx(
        centre, rel=1e-9)


def test_series_rlc_of_an_inductive_double_tuned_input_is_exact_at_the_centre():
    frequency = np.linspace(0.7e9, 1.4e9, 29)
    impedance = 50 + 1j * 2 * np.pi * frequency * 12e-9 + lossy_tank(frequency)
    resistance, inductance, capacitance = model.series_rlc(frequency, impedance)
    centre = model.centre_value(frequency, impedance)
    assert capacitance == model.SHORT_FARAD
    assert inductance == pytest.approx(centre.imag / (2 * np.pi * model.CENTRE_HZ), rel=1e-9)
    assert resistance == pytest.approx(centre.real, rel=1e-9)


def test_series_rlc_refuses_a_negative_resistance():
    frequency = np.linspace(0.7e9, 1.4e9, 29)
    impedance = double_tuned(frequency) - 200
    with pytest.raises(MeasurementError):
        model.series_rlc(frequency, impedance)


def test_voltage_gain_of_a_matched_amplifier():
    # matched both ends: S21 = -2 sqrt(2) av / 4, so |S21| = 5 needs av = 7.071
    assert model.voltage_gain(5.0, 100.0 + 0j, 50.0 + 0j) == pytest.approx(5 * np.sqrt(2), rel=1e-9)
    # a band shape of 1/(1 + j) at the centre asks sqrt(2) more
    assert model.voltage_gain(5.0, 100.0 + 0j, 50.0 + 0j, 1 / (1 + 1j)) == pytest.approx(10.0, rel=1e-9)


# band shape

def test_band_shape_known_answer():
    # Q (f/f0 - f0/f) = 1 at f = f0 (1 + sqrt 5)/2 when Q = 1: the resonator is 3 dB down and
    # lags by 45 degrees above resonance; the pole alone lags 45 degrees at fp
    upper = 0.9e9 * (1 + np.sqrt(5)) / 2
    assert model.band_shape(upper, 0.9e9, 1.0, 1e20) == pytest.approx(1 / (1 + 1j), rel=1e-9)
    assert model.band_shape(0.9e9, 0.9e9, 3.0, 0.9e9) == pytest.approx(1 / (1 + 1j), rel=1e-9)


def test_band_shape_fit_recovers_a_resonator_with_no_pole():
    frequency = np.linspace(*model.BAND_HZ, 29)
    gain = 3.0 * model.band_shape(frequency, 1.1e9, 0.6, 1e30)
    resonance, quality, pole = model.fit_band_shape(frequency, gain)
    assert (resonance, quality) == pytest.approx((1.1e9, 0.6), rel=1e-6)
    assert pole == model.NO_POLE_HZ


def test_band_shape_fit_recovers_an_overdamped_resonator():
    frequency = np.linspace(*model.BAND_HZ, 29)
    gain = 3.0 * model.band_shape(frequency, 1.3e9, 0.4, 1e30)
    resonance, quality, pole = model.fit_band_shape(frequency, gain)
    assert (resonance, quality) == pytest.approx((1.3e9, 0.4), rel=1e-6)
    assert pole == model.NO_POLE_HZ


def test_band_shape_fit_takes_a_resonance_within_an_octave_of_the_band_only():
    frequency = np.linspace(*model.BAND_HZ, 29)
    near = 3.0 * model.band_shape(frequency, 1.8e9, 0.8, 1e30)
    assert model.fit_band_shape(frequency, near)[0] == pytest.approx(1.8e9, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.fit_band_shape(frequency, 3.0 * model.band_shape(frequency, 3.5e9, 0.8, 1e30))


def test_band_shape_fit_refuses_a_gain_that_falls_across_the_band():
    frequency = np.linspace(*model.BAND_HZ, 29)
    with pytest.raises(MeasurementError):
        model.fit_band_shape(frequency, 1e9 / frequency)


def test_band_shape_fit_recovers_a_known_resonator():
    frequency = np.linspace(*model.BAND_HZ, 29)
    gain = -7.0 * model.band_shape(frequency, 0.9e9, 1.4, 1.5e9)
    assert model.fit_band_shape(frequency, gain) == pytest.approx((0.9e9, 1.4, 1.5e9), rel=1e-6)


def test_band_shape_fit_of_a_sharper_resonator_above_the_centre():
    frequency = np.linspace(*model.BAND_HZ, 29)
    gain = 3.0 * model.band_shape(frequency, 1.2e9, 4.0, 0.8e9)
    assert model.fit_band_shape(frequency, gain) == pytest.approx((1.2e9, 4.0, 0.8e9), rel=1e-6)


@pytest.mark.parametrize("gain", [
    np.full(29, 3.0),
    3.0 / np.abs(model.band_shape(np.linspace(0.7e9, 1.4e9, 29), 1.05e9, 1.4, 1e12)),
    np.where(np.arange(29) == 11, np.nan, 3.0),
    np.where(np.arange(29) == 11, 0.0, 3.0),
    np.full(4, 3.0),
])
def test_band_shape_fit_refuses_garbled_gain(gain):
    # flat, notched, a hole, a zero and too few points
    frequency = np.linspace(*model.BAND_HZ, 29)[:gain.size]
    with pytest.raises(MeasurementError):
        model.fit_band_shape(frequency, gain)


def test_band_error_needs_one_sweep():
    core = (np.linspace(0.7e9, 1.4e9, 29), np.zeros(29))
    assert model.band_error_db(core, (core[0], np.linspace(-0.2, 0.3, 29))) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        model.band_error_db(core, (np.linspace(0.7e9, 1.4e9, 15), np.zeros(15)))


def test_garbled_sparameters_fail():
    with pytest.raises(MeasurementError):
        model.sparameters(CASES / "model_sparam_garbled.txt")


def test_missing_tone_record_fails(tmp_path):
    write_transfer(tmp_path / "model_channel_transfer.txt", model.CENTRE_HZ * np.arange(1, 4), [0.4, 0.3, 0.2])
    with pytest.raises(MeasurementError):
        model.core_cubic_ratios(tmp_path)


# third harmonic referred into the band

CHANNEL_PINS = ["XM1[1] X G S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 mult=1 m=1",
                "XM1[0] X G S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 mult=1 m=1"]
# the transfer at 3f is half that at f and lags it by 120 degrees, so that a third harmonic left
# unreferred comes out with half its size and the wrong sign
AT_CENTRE = 0.38 * np.exp(1j * np.radians(166))
AT_THIRD = 0.19 * np.exp(1j * np.radians(46))


def write_transfer(path, frequency, transfer):
    transfer = np.asarray(transfer, dtype=complex)
    path.write_text("".join(f" {f:.10e} {t.real:.10e} {t.imag:.10e}\n" for f, t in zip(frequency, transfer)))


def write_tone(path, port_amplitude, linear, cubic):
    """A port tone, the control 1.2 times larger and ahead by 0.5 rad, and its channel cubic seen at LD."""
    steps = (model.PERIODS_SETTLE + model.PERIODS_KEPT) * model.STEPS_A_PERIOD
    time = np.linspace(0, steps / model.STEPS_A_PERIOD / model.CENTRE_HZ, steps + 1)
    omega = 2 * np.pi * model.CENTRE_HZ
    port = port_amplitude * np.cos(omega * time)
    control = 1.2 * port_amplitude
    first = (linear * control + 0.75 * cubic * control**3) * np.exp(0.5j) * AT_CENTRE
    third = cubic * control**3 / 4 * np.exp(1.5j) * AT_THIRD
    drain = np.real(first * np.exp(1j * omega * time) + third * np.exp(3j * omega * time))
    gate = 0.78 + control * np.cos(omega * time + 0.5)
    source = np.full(time.size, 0.03)
    columns = [time, port, time, gate, time, source, time, drain]
    path.write_text("".join(" ".join(f"{value:.15e}" for value in row) + "\n" for row in zip(*columns)))


@pytest.mark.parametrize("cubic", [-4.0, 4.0])
def test_cubic_ratio_of_the_channel_referred_into_the_band(tmp_path, cubic):
    linear = 0.09
    write_transfer(tmp_path / "model_channel_transfer.txt", model.CENTRE_HZ * np.arange(1, 4),
                   [AT_CENTRE, 0.3, AT_THIRD])
    expected = []
    for dbm in model.TONE_DBM:
        amplitude = model.source_amplitude(dbm) / 2
        write_tone(tmp_path / f"model_tone_{dbm:g}.txt", amplitude, linear, cubic)
        control = 1.2 * amplitude
        expected.append(cubic * control**2 / ((linear + 0.75 * cubic * control**2) * amplitude**2))
    assert model.core_cubic_ratios(tmp_path) == pytest.approx(expected, rel=1e-6)


def test_channel_transfer_takes_f_and_3f(tmp_path):
    path = tmp_path / "model_channel_transfer.txt"
    write_transfer(path, model.CENTRE_HZ * np.arange(1, 4), [AT_CENTRE, 0.3, AT_THIRD])
    assert model.channel_transfer(path) == pytest.approx((AT_CENTRE, AT_THIRD), rel=1e-9)


@pytest.mark.parametrize("frequency, transfer", [
    (model.CENTRE_HZ * np.arange(1, 3), [0.4, 0.3]),
    (1e9 * np.arange(1, 4), [0.4, 0.3, 0.2]),
    (model.CENTRE_HZ * np.arange(1, 4), [0.4, 0.3, 0.0]),
])
def test_channel_transfer_refuses_a_wrong_sweep(tmp_path, frequency, transfer):
    # two points, the wrong centre and no current at 3f
    path = tmp_path / "model_channel_transfer.txt"
    write_transfer(path, frequency, transfer)
    with pytest.raises(MeasurementError):
        model.channel_transfer(path)


def test_channel_transfer_refuses_a_missing_or_garbled_record(tmp_path):
    path = tmp_path / "model_channel_transfer.txt"
    with pytest.raises(MeasurementError):
        model.channel_transfer(path)
    path.write_text(" 1.05e9 0.4 0.1\n 2.1e9 0.3 nan\n 3.15e9 0.2 0.1\n")
    with pytest.raises(MeasurementError):
        model.channel_transfer(path)


def test_channel_source_sits_across_m1():
    cells = {"lna_core": [".subckt lna_core G NB LS LD X VSS"] + CHANNEL_PINS + [".ends"]}
    lines = model.injected_core(cells)
    assert lines[-2:] == ["ichannel X S1 dc 0 ac 1", ".ends"]
    assert lines[:-2] == cells["lna_core"][:-1]


@pytest.mark.parametrize("devices", [
    [],
    [CHANNEL_PINS[0], CHANNEL_PINS[1].replace(" S1 ", " S2 ")],
])
def test_channel_source_needs_one_m1(devices):
    cells = {"lna_core": [".subckt lna_core G NB LS LD X VSS"] + devices + [".ends"]}
    with pytest.raises(MeasurementError):
        model.injected_core(cells)


def test_bench_without_environment_fails(tmp_path):
    run = subprocess.run(["python3", "-m", "meas.model"], cwd=Path(__file__).resolve().parents[1],
                         env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


# compiled model

def test_compiled_model_noise_and_iip3(tmp_path):
    assert shutil.which("openvaf"), "OpenVAF is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    # a 100 ohm port with en alone at 4kT0 x 100 ohm: F = 2, and the cubic of the first test
    # behind a resonator at the centre with its pole far above
    parameters = dict(rin=100.0, lin=0.0, cin=1.0, rout=50.0, lout=0.0, cout=1.0, av=10.0, a3=-300.0,
                      resonance=model.CENTRE_HZ, quality=1.0, pole=1e15, en2=FOUR_KT0 * 100, in2=0.0, ycor=0.0)
    osdi = model.compile_model(tmp_path)
    for name, lines in model.model_decks(osdi, parameters).items():
        model.simulate(tmp_path, f"model_fit_{name}", lines)
    figures = model.model_figures(tmp_path)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=0.01)
    # a3 a thousand times the first test's puts IIP3 30 dB lower, at -6.53 dBm
    assert figures["iip3_dbm"] == pytest.approx(23.468 - 30, abs=0.1)
    # matched, |S21| = 2 sqrt(2) av / 4 = 7.07, 16.99 dB
    assert figures["s21_db"] == pytest.approx(20 * np.log10(10 * np.sqrt(2) / 2), abs=0.01)


def test_compiled_model_band_shape(tmp_path):
    parameters = dict(rin=100.0, lin=0.0, cin=1.0, rout=50.0, lout=0.0, cout=1.0, av=10.0, a3=0.0,
                      resonance=0.9e9, quality=1.4, pole=1.5e9, en2=0.0, in2=0.0, ycor=0.0)
    osdi = model.compile_model(tmp_path)
    model.simulate(tmp_path, "model_fit_sparam", model.model_decks(osdi, parameters)["sparam"])
    frequency, s = model.sparameters(tmp_path / "model_fit_sparam.txt")
    # matched, S21 = -(av / sqrt 2) H, inverting at the resonance
    expected = -10.0 / np.sqrt(2) * model.band_shape(frequency, 0.9e9, 1.4, 1.5e9)
    assert s["s21"] == pytest.approx(expected, rel=1e-4, abs=1e-6)


@pytest.mark.parametrize("ycor, factor", [(-0.005, 1.25), (0.005, 3.25)])
def test_compiled_model_correlation_sign(tmp_path, ycor, factor):
    parameters = dict(rin=100.0, lin=0.0, cin=1.0, rout=50.0, lout=0.0, cout=1.0, av=10.0, a3=-300.0,
                      resonance=model.CENTRE_HZ, quality=1.0, pole=1e15, en2=FOUR_KT0 * 100, in2=0.0, ycor=ycor)
    osdi = model.compile_model(tmp_path)
    model.simulate(tmp_path, "model_fit_noise", model.model_decks(osdi, parameters)["noise"])
    assert model.centre_noise_factor(tmp_path / "model_fit_noise.txt", 100.0) == pytest.approx(factor, rel=1e-3)
