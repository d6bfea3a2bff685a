"""Behavioural model of the amplifier: fit to the core at one corner, then checked in ngspice."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .noise import BOLTZMANN, T0, noise_figure_db
from .stability import subcircuits
from .wrdata import MeasurementError, check_trim, figure, read, run_dir, signoff_cells

ROOT = Path(__file__).resolve().parents[1]
CENTRE_HZ = 1.05e9
BAND_HZ = (0.7e9, 1.4e9)
SOURCE_OHMS = 100.0
LOAD_OHMS = 50.0
# The fit takes the noise at 50, 200 and 400 ohm, so the 100 ohm comparison is a prediction.
NOISE_SOURCES_OHMS = (50.0, 200.0, 400.0)
TONE_DBM = (-36.0, -30.0)
PERIODS_SETTLE = 21
PERIODS_KEPT = 21
STEPS_A_PERIOD = 128
# two-tone run of the model, both tones and their products on a 10 MHz grid
TWO_TONE_HZ = (1.04e9, 1.06e9)
TWO_TONE_DBM = -30.0
GRID_HZ = 10e6
# The core's HD3 must follow the square of the tone within this much over the 6 dB step to count
# as weakly nonlinear. a3 is taken from the level with the larger cubic ratio, which gives the
# lower IIP3 of the two.
SLOPE_TOLERANCE_DB = 3.0
# a series capacitor that is a short at RF, and a pole far above it
SHORT_FARAD = 1.0
NO_POLE_HZ = 1e15
# a resonator of lower Q varies by under 0.05 dB over the band
MIN_QUALITY = 0.1


# Fit equations

def port_impedance(s, z0):
    return z0 * (1 + s) / (1 - s)


def series_rlc(frequency, impedance, port="input"):
    """R, L and C of a series circuit, R exact at the band centre and X by least squares.

    The input with shunt feedback has two resonances in the band, and no series L and C with
    positive values follow its reactance. It is then taken as R and one reactance exact at the
    centre (C with no L, or L with C a short), and the band's shape is left to H.
    """
    ratio = np.asarray(frequency) / CENTRE_HZ
    rows = np.column_stack([ratio, -1 / ratio])
    (inductive, capacitive), *_ = np.linalg.lstsq(rows, np.imag(impedance), rcond=None)
    centre = 2 * np.pi * CENTRE_HZ
    inductance, elastance = inductive / centre, capacitive * centre
    at_centre = centre_value(np.asarray(frequency), np.asarray(impedance, dtype=complex))
    resistance = float(at_centre.real)
    if resistance <= 0:
        raise MeasurementError(f"{port} resistance {resistance:.3g} ohm at the centre")
    if inductance >= 0 and elastance > 0:
        return resistance, float(inductance), float(1 / elastance)
    if at_centre.imag < 0:
        return resistance, 0.0, float(-1 / (centre * at_centre.imag))
    return resistance, float(at_centre.imag / centre), SHORT_FARAD


def series_impedance(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * frequency
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def port_divider(input_impedance, output_impedance, z1=SOURCE_OHMS, z2=LOAD_OHMS):
    """S21 over the open-circuit voltage gain, 2 sqrt(z1/z2) Zin/(Zin + z1) z2/(Zout + z2), S12 taken as zero."""
    return 2 * np.sqrt(z1 / z2) * input_impedance / (input_impedance + z1) * z2 / (output_impedance + z2)


def voltage_gain(s21, input_impedance, output_impedance, shape=1.0, z1=SOURCE_OHMS, z2=LOAD_OHMS):
    """av that gives |S21| with the model's own port impedances and band shape.

    S21 = -2 sqrt(z1/z2) av H Zin/(Zin + z1) z2/(Zout + z2)
    """
    return float(abs(s21) / abs(port_divider(input_impedance, output_impedance, z1, z2) * shape))


def band_shape(frequency, resonance, quality, pole):
    """H = 1 / ((1 + jQ (f/f0 - f0/f)) (1 + jf/fp)), a parallel resonator over its peak, then a single pole."""
    frequency = np.asarray(frequency, dtype=float)
    resonator = 1 + 1j * quality * (frequency / resonance - resonance / frequency)
    return 1 / (resonator * (1 + 1j * frequency / pole))


def fit_band_shape(frequency, gain):
    """f0, Q and fp of the band shape whose magnitude, times a constant k, follows |gain|.

    With u = (f/fc)^2, u0 = (f0/fc)^2 and up = (fp/fc)^2,

        u / |k H|^2 = (Q^2 u^2 / u0 + (1 - 2 Q^2) u + Q^2 u0) (1 + u / up) / k^2,

    a cubic in u whose coefficients are found by linear least squares. Its roots are -up and a
    complex pair of modulus u0 and real part u0 (1 - 1 / (2 Q^2)). Each row is weighted by
    |gain|^2, so its residual is about twice the relative error in |gain|. Where no pole fits,
    the resonator alone leaves a quadratic, and fp is returned far above the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.shape != magnitude.shape or frequency.size < 5:
        raise MeasurementError("the band shape needs at least five points of gain, one a frequency")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("gain or frequency not finite")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("frequency or gain not positive")

    u = (frequency / CENTRE_HZ)**2
    try:
        return resonator_fit(frequency, u, magnitude, with_pole=True)
    except MeasurementError as with_pole:
        # the gain with shunt feedback peaks within the band and needs no pole
        try:
            return resonator_fit(frequency, u, magnitude, with_pole=False)
        except MeasurementError as alone:
            raise MeasurementError(f"{with_pole}; alone, {alone}") from None


def resonator_fit(frequency, u, magnitude, with_pole):
    """The least-squares step of fit_band_shape, with the pole or with the resonator alone."""
    columns = [u**2, u, np.ones_like(u), 1 / u] if with_pole else [u, np.ones_like(u), 1 / u]
    rows = np.column_stack(columns) * magnitude[:, None]**2
    coefficients, *_ = np.linalg.lstsq(rows, np.ones_like(u), rcond=None)
    roots = np.roots(coefficients)
    real, pair = roots[roots.imag == 0].real, roots[roots.imag > 0]
    if with_pole:
        fits = roots.size == 3 and pair.size == 1 and real.size == 1 and real[0] < 0
        resonator = [pair[0], np.conj(pair[0])] if fits else []
    else:
        # below Q = 0.5 the resonator's two roots are real and negative
        resonator = list(roots)
        fits = roots.size == 2 and (pair.size == 1 or (real.size == 2 and np.all(real < 0)))
    if not fits:
        shape = "resonator and pole" if with_pole else "resonator"
        raise MeasurementError(f"the gain fits no {shape}: roots {np.round(roots, 4)}")

    # the resonator's roots have product u0^2 and sum u0 (2 - 1/Q^2)
    u0 = float(np.sqrt(np.real(resonator[0] * resonator[1])))
    resonance = CENTRE_HZ * np.sqrt(u0)
    if not frequency.min() / 2 <= resonance <= 2 * frequency.max():
        raise MeasurementError(f"the gain's resonance at {resonance:.4g} Hz is more than an octave outside the sweep")
    quality = 1 / np.sqrt(2 - np.real(resonator[0] + resonator[1]) / u0)
    if quality < MIN_QUALITY:
        raise MeasurementError(f"the gain's resonator has Q = {quality:.3g}: a flat band, not a resonator")
    pole = CENTRE_HZ * np.sqrt(-real[0]) if with_pole else NO_POLE_HZ
    return float(resonance), float(quality), float(pole)


def noise_sources(resistances, noise_factors):
    """en^2, in^2 (its uncorrelated part) and ycor from the noise factor at real source resistances.

    With in = ycor en + iu, F - 1 = (en^2 + 2 ycor en^2 Rs + (ycor^2 en^2 + iu^2) Rs^2) / (4 k T0 Rs),
    three unknowns and linear in en^2, ycor en^2 and in^2. The imaginary part of the correlation
    is left out, so a reactive source sees less noise than the core gives it.
    """
    resistances = np.asarray(resistances, dtype=float)
    noise_factors = np.asarray(noise_factors, dtype=float)
    if resistances.size != 3 or noise_factors.size != 3 or np.unique(resistances).size != 3:
        raise MeasurementError("the noise fit needs three distinct source resistances")
    if np.any(resistances <= 0) or np.any(noise_factors < 1):
        raise MeasurementError("source resistance not positive or noise factor below 1")
    excess = (noise_factors - 1) * 4 * BOLTZMANN * T0 * resistances
    rows = np.column_stack([np.ones(3), 2 * resistances, resistances**2])
    en2, correlated, in2_total = np.linalg.solve(rows, excess)
    if en2 <= 0:
        raise MeasurementError(f"noise fit gives en^2 = {en2:.3g} V^2/Hz")
    ycor = correlated / en2
    in2 = in2_total - ycor**2 * en2
    if in2 < 0:
        raise MeasurementError(f"noise fit gives an uncorrelated in^2 = {in2:.3g} A^2/Hz")
    return float(en2), float(in2), float(ycor)


def model_noise_factor(en2, in2, ycor, resistance):
    return 1 + (en2 * (1 + ycor * resistance)**2 + in2 * resistance**2) / (4 * BOLTZMANN * T0 * resistance)


def phasor(time, values, frequency):
    """Complex amplitude at one frequency over whole periods of it, a cos(wt + phi) giving a e^(j phi)."""
    span = time[-1] - time[0]
    periods = span * frequency
    if span <= 0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasurementError(f"{span:.4g} s is not a whole number of periods of {frequency:.4g} Hz")
    weights = np.full(time.size, 1.0)
    weights[0] = weights[-1] = 0.5
    kernel = weights * np.exp(-2j * np.pi * frequency * (time - time[0]))
    return 2 * np.sum(values * kernel) / np.sum(weights)


def cubic_ratio(v1, i1, i3, control=None):
    """a3/a1 of i = a1 v + a3 v^3 from the phasors of v at f and of i at f and 3f.

    v = A cos(wt + phi) gives i1 = a1 A e^(j phi) and i3 = a3 A^3 e^(3j phi) / 4. In a core with
    memory the port's phase turns through the input network, so the sign is taken against the
    phasor of the voltage that drives the nonlinearity, control, when one is given.
    """
    control = v1 if control is None else control
    if abs(v1) == 0 or abs(i1) == 0 or abs(control) == 0:
        raise MeasurementError("no fundamental in the tone run")
    magnitude = 4 * abs(i3 / i1) / abs(v1)**2
    return float(np.copysign(magnitude, ((i3 / i1) * np.conj(control)**2).real))


def available_dbm(amplitude, resistance=SOURCE_OHMS):
    return float(10 * np.log10(amplitude**2 / (8 * resistance) / 1e-3))


def source_amplitude(dbm, resistance=SOURCE_OHMS):
    return float(np.sqrt(8 * resistance * 1e-3 * 10**(dbm / 10)))


def iip3_dbm(a1, a3, input_impedance, resistance=SOURCE_OHMS):
    """Available source power of each tone where the IM3 products would equal the tones.

    The port voltage's amplitude there is sqrt(4/3 |a1/a3|), and the source's open-circuit
    amplitude is larger by |Zin + Rs| / |Zin|.
    """
    if a1 == 0 or a3 == 0:
        raise MeasurementError("IIP3 needs both a1 and a3")
    port = np.sqrt(4 / 3 * abs(a1 / a3))
    return available_dbm(port * abs(input_impedance + resistance) / abs(input_impedance), resistance)


def two_tone_iip3_dbm(tone_dbm, fundamentals, products):
    """IIP3 from each tone's available power and the output phasors of both tones and both products."""
    carrier = np.mean([20 * np.log10(abs(f)) for f in fundamentals])
    spur = np.mean([20 * np.log10(abs(p)) for p in products])
    return float(tone_dbm + (carrier - spur) / 2)


# Decks

def read_cells(netlist, schematic_core=False):
    cells = subcircuits(Path(netlist).read_text())
    if "lna_core" not in cells:
        raise MeasurementError(f"no lna_core in {netlist}")
    if schematic_core:
        drawn = subcircuits((ROOT / "build" / "xschem" / "lna_core.spice").read_text())
        if "lna_core" not in drawn:
            raise MeasurementError("no lna_core in build/xschem/lna_core.spice")
        cells["lna_core"] = drawn["lna_core"]
    return cells


def probed_amplifier():
    """lna_amp with a zero-volt source between the core's LD pin and the LD net."""
    cells = subcircuits((ROOT / "spice" / "lna_amp.spice").read_text())
    lines = []
    found = False
    for line in cells["lna_amp"]:
        words = line.split()
        if words and words[0].lower() == "xcore":
            if len(words) < 6 or words[5].upper() != "LD":
                raise MeasurementError(f"xcore's fifth pin is not LD: {line}")
            words[5] = "LD_CORE"
            line = " ".join(words)
            found = True
        if words and words[0].lower() == ".ends":
            lines.append("vcore_probe LD_CORE LD dc 0")
        lines.append(line)
    if not found:
        raise MeasurementError("no xcore in lna_amp")
    return lines


def injected_core(cells):
    """lna_core with a unit AC current from M1's drain to its source, for the channel's transfer to LD."""
    lines = cells["lna_core"]
    pins = set()
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"xm1(\[\d+\])?", words[0], re.IGNORECASE):
            if len(words) < 4:
                raise MeasurementError(f"M1 has too few pins: {line}")
            pins.add((words[1], words[3]))
    if len(pins) != 1:
        raise MeasurementError(f"M1's drain and source in lna_core are {sorted(pins) or 'not found'}")
    drain, source = pins.pop()
    return lines[:-1] + [f"ichannel {drain} {source} dc 0 ac 1", lines[-1]]


def core_head(title, header, cells_file, amplifier_file):
    return [
        title,
        f".include {header}",
        f".include {cells_file}",
        f".include {amplifier_file}",
        f".include {ROOT / 'bench' / 'board.inc'}",
        f".include {ROOT / 'bench' / 'ac_fixture.inc'}",
        ".option num_threads=1",
    ]


def sparam_deck(head):
    return head + [
        "vport1 port1 0 dc 0 ac 1 portnum 1 z0 100",
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        f".include {ROOT / 'bench' / 'trim.inc'}",
        ".control",
        "sp lin 29 0.7G 1.4G",
        "wrdata model_sparam.txt S_1_1 S_2_1 S_1_2 S_2_2",
        ".endc",
        ".end",
    ]


def noise_deck(head):
    lines = head + [
        "* ngspice reads a resistor's instance temp 27 degrees high in .noise, so temp=-10.15 is 290 K.",
        "vsource source 0 dc 0 ac 1",
        "rsource source port1 100 temp=-10.15",
        "rload rfout 0 50 noisy=0",
        f".include {ROOT / 'bench' / 'trim.inc'}",
        ".control",
    ]
    for ohms in (SOURCE_OHMS,) + NOISE_SOURCES_OHMS:
        lines += [
            f"alter rsource = {ohms:g}",
            "noise v(rfout) vsource lin 3 1.0G 1.1G",
            "setplot previous",
            f"wrdata model_noise_{ohms:g}.txt inoise_spectrum",
        ]
    return lines + [".endc", ".end"]


def tone_deck(head):
    period = 1 / CENTRE_HZ
    step = period / STEPS_A_PERIOD
    stop = (PERIODS_SETTLE + PERIODS_KEPT) * period
    lines = head + [
        "vsource source 0 dc 0 sin(0 1m 1.05G)",
        "rsource source port1 100",
        "rload rfout 0 50",
        f".include {ROOT / 'bench' / 'trim.inc'}",
        ".control",
    ]
    for dbm in TONE_DBM:
        lines += [
            f"alter @vsource[sin] = [ 0 {source_amplitude(dbm):.6g} {CENTRE_HZ:g} ]",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            "linearize v(port1) v(xdut.gc) v(ls) v.xdut.vcore_probe#branch",
            f"wrdata model_tone_{dbm:g}.txt v(port1) v(xdut.gc) v(ls) v.xdut.vcore_probe#branch",
        ]
    # ngspice's ac lin 2 gives one point, so the sweep takes f, 2f and 3f
    return lines + [
        f"ac lin 3 {CENTRE_HZ:g} {3 * CENTRE_HZ:g}",
        "wrdata model_channel_transfer.txt v.xdut.vcore_probe#branch",
        ".endc",
        ".end",
    ]


def model_decks(osdi, parameters):
    """The compiled model's S-parameter, noise and two-tone decks, by name."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    head = [
        ".option num_threads=1",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".model lna_fit lna_model {values}",
        "nlna port1 rfout 0 lna_fit",
    ]
    period = 1 / GRID_HZ
    step = 1 / (max(TWO_TONE_HZ) * 3 * 32)
    amplitude = source_amplitude(TWO_TONE_DBM)
    return {
        "sparam": ["tenor-lband model S-parameters"] + head + [
            "vport1 port1 0 dc 0 ac 1 portnum 1 z0 100",
            "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
            ".control",
            "sp lin 29 0.7G 1.4G",
            "wrdata model_fit_sparam.txt S_1_1 S_2_1 S_1_2 S_2_2",
            ".endc",
            ".end",
        ],
        "noise": ["tenor-lband model noise from 100 ohm"] + head + [
            "vsource source 0 dc 0 ac 1",
            "rsource source port1 100 temp=-10.15",
            "rload rfout 0 50 noisy=0",
            ".control",
            "noise v(rfout) vsource lin 3 1.0G 1.1G",
            "setplot previous",
            "wrdata model_fit_noise.txt inoise_spectrum",
            ".endc",
            ".end",
        ],
        "tones": ["tenor-lband model two tones"] + head + [
            f"vfirst source 0 dc 0 sin(0 {amplitude:.6g} {TWO_TONE_HZ[0]:g})",
            f"vsecond source second dc 0 sin(0 {amplitude:.6g} {TWO_TONE_HZ[1]:g})",
            "rsource second port1 100",
            "rload rfout 0 50",
            ".control",
            f"tran {step:.6g} {2 * period:.6g} 0 {step:.6g}",
            "linearize v(rfout)",
            "wrdata model_fit_tones.txt v(rfout)",
            ".endc",
            ".end",
        ],
    }


# Runs

def simulate(folder, name, lines, trimmed=False):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice exited with {run.returncode} on {deck.name}, see {log.name}")
    if re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice reported an error on {deck.name}, see {log.name}")
    if trimmed:
        check_trim(run.stdout, log.name)


def compile_model(folder):
    target = folder / "lna.osdi"
    run = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(target)],
                         capture_output=True, text=True)
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.is_file():
        raise MeasurementError("OpenVAF did not compile model/lna.va, see openvaf.log")
    return target


def sparameters(path):
    frequency, s = read(path, ["s11", "s21", "s12", "s22"], complex_values=True)
    if frequency.min() > BAND_HZ[0] * (1 + 1e-6) or frequency.max() < BAND_HZ[1] * (1 - 1e-6):
        raise MeasurementError(f"{path.name} does not cover the band")
    return frequency, s


def centre_value(frequency, values):
    if frequency.min() > CENTRE_HZ or frequency.max() < CENTRE_HZ:
        raise MeasurementError("sweep does not reach 1.05 GHz")
    return np.interp(CENTRE_HZ, frequency, values.real) + 1j * np.interp(CENTRE_HZ, frequency, values.imag)


def centre_noise_factor(path, resistance):
    frequency, vectors = read(path, ["inoise"])
    nf = noise_figure_db(vectors["inoise"], resistance)
    return float(10**(centre_value(frequency, nf).real / 10))


def channel_transfer(path):
    """LD current per unit current in M1's channel, at the centre and at its third harmonic."""
    frequency, vectors = read(path, ["drain"], complex_values=True)
    harmonics = CENTRE_HZ * np.arange(1, 4)
    if frequency.shape != harmonics.shape or not np.allclose(frequency, harmonics, rtol=1e-6, atol=0):
        raise MeasurementError(f"{Path(path).name} is not at 1, 2 and 3 times {CENTRE_HZ:g} Hz")
    transfer = vectors["drain"][[0, 2]]
    if np.any(transfer == 0):
        raise MeasurementError(f"{Path(path).name}: no current reaches LD")
    return complex(transfer[0]), complex(transfer[1])


def core_cubic_ratios(folder):
    """a3/a1 at each tone level, from the last whole periods of the core's LD current.

    The third harmonic leaves M1's channel into the degeneration, the feedback and the output
    network as they are at 3f, so its LD current is referred back to the channel with the transfer
    at 3f and forward with the transfer at f, as an in-band product would reach LD. Holding LD at
    its operating voltage would also remove the 3f network, but with it the loop that sets the
    gate's swing and suppresses IM3 in the band.
    """
    at_centre, at_third = channel_transfer(folder / "model_channel_transfer.txt")
    kept = PERIODS_KEPT * STEPS_A_PERIOD + 1
    ratios = []
    for dbm in TONE_DBM:
        time, vectors = read(folder / f"model_tone_{dbm:g}.txt", ["port", "gate", "source", "drain"])
        if time.size < kept + PERIODS_SETTLE * STEPS_A_PERIOD:
            raise MeasurementError(f"tone run at {dbm:g} dBm stopped at {time[-1]:.3g} s")
        time = time[-kept:]
        port = phasor(time, vectors["port"][-kept:], CENTRE_HZ)
        gate_source = phasor(time, vectors["gate"][-kept:] - vectors["source"][-kept:], CENTRE_HZ)
        drain = vectors["drain"][-kept:]
        fundamental, third = phasor(time, drain, CENTRE_HZ), phasor(time, drain, 3 * CENTRE_HZ)
        ratios.append(cubic_ratio(port, fundamental, third * at_centre / at_third, gate_source))
    return ratios


def hd3_slope(ratios):
    """dB of HD3 per dB of tone between the two levels, 2 in the weakly nonlinear region."""
    return 2 + 20 * np.log10(abs(ratios[1] / ratios[0])) / (TONE_DBM[1] - TONE_DBM[0])


def fit(folder):
    frequency, s = sparameters(folder / "model_sparam.txt")
    input_impedance = port_impedance(s["s11"], SOURCE_OHMS)
    output_impedance = port_impedance(s["s22"], LOAD_OHMS)
    rin, lin, cin = series_rlc(frequency, input_impedance)
    rout, lout, cout = series_rlc(frequency, output_impedance, "output")
    divider = port_divider(series_impedance(frequency, rin, lin, cin), series_impedance(frequency, rout, lout, cout))
    resonance, quality, pole = fit_band_shape(frequency, s["s21"] / divider)
    zin = series_impedance(CENTRE_HZ, rin, lin, cin)
    zout = series_impedance(CENTRE_HZ, rout, lout, cout)
    shape = band_shape(CENTRE_HZ, resonance, quality, pole)
    av = voltage_gain(centre_value(frequency, s["s21"]), zin, zout, shape)

    factors = [centre_noise_factor(folder / f"model_noise_{ohms:g}.txt", ohms) for ohms in NOISE_SOURCES_OHMS]
    en2, in2, ycor = noise_sources(NOISE_SOURCES_OHMS, factors)

    ratios = core_cubic_ratios(folder)
    slope = hd3_slope(ratios)
    if abs(slope - 2) * (TONE_DBM[1] - TONE_DBM[0]) > SLOPE_TOLERANCE_DB:
        raise MeasurementError(f"HD3 grows {slope:.2f} dB a dB of tone: not weakly nonlinear")
    a3 = av * max(ratios, key=abs)

    parameters = dict(rin=rin, lin=lin, cin=cin, rout=rout, lout=lout, cout=cout, av=av, a3=a3,
                      resonance=resonance, quality=quality, pole=pole, en2=en2, in2=in2, ycor=ycor)
    core = {
        "nf_db": 10 * np.log10(centre_noise_factor(folder / f"model_noise_{SOURCE_OHMS:g}.txt", SOURCE_OHMS)),
        "s21_db": 20 * np.log10(abs(centre_value(frequency, s["s21"]))),
        "band": (frequency, 20 * np.log10(abs(s["s21"]))),
        "iip3_dbm": iip3_dbm(av, a3, zin),
        "hd3_slope": slope,
    }
    return parameters, core


def model_figures(folder):
    frequency, s = sparameters(folder / "model_fit_sparam.txt")
    s21_db = 20 * np.log10(abs(centre_value(frequency, s["s21"])))
    band = (frequency, 20 * np.log10(abs(s["s21"])))
    nf_db = 10 * np.log10(centre_noise_factor(folder / "model_fit_noise.txt", SOURCE_OHMS))

    time, vectors = read(folder / "model_fit_tones.txt", ["out"])
    kept = time >= time[-1] - 1 / GRID_HZ * (1 + 1e-9)
    time, out = time[kept], vectors["out"][kept]
    low, high = TWO_TONE_HZ
    fundamentals = [phasor(time, out, low), phasor(time, out, high)]
    products = [phasor(time, out, 2 * low - high), phasor(time, out, 2 * high - low)]
    return {"s21_db": s21_db, "band": band, "nf_db": nf_db,
            "iip3_dbm": two_tone_iip3_dbm(TWO_TONE_DBM, fundamentals, products)}


def band_error_db(core, model):
    """Largest |S21| difference in dB between two (frequency, dB) records on one sweep."""
    (core_frequency, core_db), (model_frequency, model_db) = core, model
    if core_frequency.shape != model_frequency.shape or not np.allclose(core_frequency, model_frequency, rtol=1e-9):
        raise MeasurementError("core and model S-parameters are on different sweeps")
    return float(np.max(np.abs(model_db - core_db)))


def main():
    folder = run_dir()
    header, netlist = signoff_cells()

    # core decks, extracted for S-parameters and noise, schematic for the tone
    extracted = folder / "model_cells_extracted.spice"
    schematic = folder / "model_cells_schematic.spice"
    probed = folder / "model_amp_probed.spice"
    drawn = read_cells(netlist, schematic_core=True)
    drawn["lna_core"] = injected_core(drawn)
    for path, cells in ((extracted, read_cells(netlist)), (schematic, drawn)):
        path.write_text("\n".join(line for cell in cells.values() for line in cell) + "\n")
    probed.write_text("\n".join(probed_amplifier()) + "\n")
    head = core_head("tenor-lband core for the model fit", header, extracted, ROOT / "spice" / "lna_amp.spice")
    simulate(folder, "model_core_sparam", sparam_deck(head), trimmed=True)
    simulate(folder, "model_core_noise", noise_deck(head), trimmed=True)
    head = core_head("tenor-lband core, single tone", header, schematic, probed)
    simulate(folder, "model_core_tone", tone_deck(head), trimmed=True)

    # fit
    parameters, core = fit(folder)

    # compiled model
    osdi = compile_model(folder)
    for name, lines in model_decks(osdi, parameters).items():
        simulate(folder, f"model_fit_{name}", lines)
    model = model_figures(folder)

    # parameters kept for the records only once the model has run
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.8g}\n" for name, value in parameters.items()))

    figure("core_nf_db", core["nf_db"])
    figure("model_nf_db", model["nf_db"])
    figure("nf_error_db", abs(model["nf_db"] - core["nf_db"]))
    figure("s21_error_db", abs(model["s21_db"] - core["s21_db"]))
    figure("s21_band_error_db", band_error_db(core["band"], model["band"]))
    figure("hd3_slope", core["hd3_slope"])
    figure("iip3_fit_dbm", core["iip3_dbm"])
    figure("iip3_dbm", model["iip3_dbm"])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
