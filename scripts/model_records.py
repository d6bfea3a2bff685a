#!/usr/bin/env python3
"""Records of the fitted behavioural model, run in ngspice from each corner's model_parameters.txt."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.model import (GRID_HZ, LOAD_OHMS, SOURCE_OHMS, TWO_TONE_HZ,  # noqa: E402
                        compile_model, phasor, simulate, source_amplitude)
from meas.noise import noise_figure_db  # noqa: E402
from meas.wrdata import MeasurementError, read  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TONE_CORNER = "tt"
TONE_DBM = np.arange(-40.0, 0.0 + 1e-9, 2.0)
# lines of slope 1 and 3 are fitted over the lowest levels, where the carrier is within 0.05 dB of linear at tt
FIT_DBM = (-40.0, -26.0)
SLOPE_TOLERANCE = (0.05, 0.15)
SWEEP_HZ = (0.5e9, 2.0e9)
SWEEP_POINTS = 151
TABLE_HZ = (0.7e9, 1.05e9, 1.4e9)
BAND_HZ = (0.7e9, 1.4e9)
MADE_BY = "made by scripts/model_records.py"


# Model parameters

def model_parameter_names(source=ROOT / "model" / "lna.va"):
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.MULTILINE)
    if not names:
        raise MeasurementError(f"no parameters in {source}")
    return names


def read_parameters(path, names):
    """The fitted parameters, every one of the model's and no other, each a finite number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a name = value line: {line.strip()!r}")
        name, text = match.groups()
        if name not in names:
            raise MeasurementError(f"{path}:{number}: {name} is not a parameter of the model")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


# Decks

def model_head(title, osdi, parameters):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return [
        title,
        ".option num_threads=1",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".model lna_fit lna_model {values}",
        "nlna port1 rfout 0 lna_fit",
    ]


def tones_deck(head, levels, prefix):
    """Both tones from one 100 ohm source at each level; the last 1/GRID_HZ is kept, a whole period of every product.

    The largest internal step is a quarter of the output step: at the output step itself the
    integration error of the resonator and pole moves the IM3 products near -40 dBm by up to 1.5 dB.
    """
    period = 1 / GRID_HZ
    step = 1 / (max(TWO_TONE_HZ) * 3 * 32)
    low, high = TWO_TONE_HZ
    lines = head + [
        f"vfirst source 0 dc 0 sin(0 1m {low:g})",
        f"vsecond source second dc 0 sin(0 1m {high:g})",
        f"rsource second port1 {SOURCE_OHMS:g}",
        f"rload rfout 0 {LOAD_OHMS:g}",
        ".control",
    ]
    for dbm in levels:
        amplitude = source_amplitude(dbm)
        lines += [
            f"alter @vfirst[sin] = [ 0 {amplitude:.8g} {low:g} ]",
            f"alter @vsecond[sin] = [ 0 {amplitude:.8g} {high:g} ]",
            f"tran {step:.6g} {2 * period:.6g} 0 {step / 4:.6g}",
            "linearize v(rfout)",
            f"wrdata {prefix}_{dbm:g}.txt v(rfout)",
        ]
    return lines + [".endc", ".end"]


def sparam_deck(head, output):
    return head + [
        f"vport1 port1 0 dc 0 ac 1 portnum 1 z0 {SOURCE_OHMS:g}",
        f"vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {LOAD_OHMS:g}",
        ".control",
        f"sp lin {SWEEP_POINTS} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}",
        f"wrdata {output} S_1_1 S_2_1 S_1_2 S_2_2",
        ".endc",
        ".end",
    ]


def noise_deck(head, output):
    return head + [
        "* ngspice reads a resistor's instance temp 27 degrees high in .noise, so temp=-10.15 is 290 K.",
        "vsource source 0 dc 0 ac 1",
        f"rsource source port1 {SOURCE_OHMS:g} temp=-10.15",
        f"rload rfout 0 {LOAD_OHMS:g} noisy=0",
        ".control",
        f"noise v(rfout) vsource lin {SWEEP_POINTS} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}",
        "setplot previous",
        f"wrdata {output} inoise_spectrum",
        ".endc",
        ".end",
    ]


# Two-tone figures

def dbm(amplitude, ohms=LOAD_OHMS):
    return 10 * np.log10(np.abs(amplitude)**2 / (2 * ohms) / 1e-3)


def tone_powers(path):
    """Output power of each tone and of each IM3 product, in dBm into the load, averaged in dB."""
    time_s, vectors = read(path, ["out"])
    kept = time_s >= time_s[-1] - 1 / GRID_HZ * (1 + 1e-9)
    time_s, out = time_s[kept], vectors["out"][kept]
    low, high = TWO_TONE_HZ
    carriers = [dbm(phasor(time_s, out, f)) for f in (low, high)]
    products = [dbm(phasor(time_s, out, f)) for f in (2 * low - high, 2 * high - low)]
    return float(np.mean(carriers)), float(np.mean(products))


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below its value at the lowest level."""
    input_dbm, gain_db = np.asarray(input_dbm, dtype=float), np.asarray(gain_db, dtype=float)
    if input_dbm.size < 2 or np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("compression needs at least two rising input levels")
    target = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"gain falls only {gain_db[0] - gain_db.min():.2f} dB up to {input_dbm[-1]:g} dBm: no {drop_db:g} dB point")
    upper = below[0]
    lower = upper - 1

    # A cubic's voltage gain falls linearly with input power, so the step is interpolated in mW and V/V.
    power = 10**(input_dbm[[lower, upper]] / 10)
    gain = 10**(gain_db[[lower, upper]] / 20)
    share = (gain[0] - 10**(target / 20)) / (gain[0] - gain[1])
    return float(10 * np.log10(power[0] + share * (power[1] - power[0])))


def intercept(input_dbm, carrier_dbm, product_dbm, window=FIT_DBM, tolerance=SLOPE_TOLERANCE):
    """Input intercept of the straight lines fitted to the carrier and the IM3 product over the window.

    Returns the IIP3 and each line's slope and intercept at 0 dBm in; a slope far from 1 or 3 means
    the window reaches compression or a numerical floor, and fails.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    inside = (input_dbm >= window[0] - 1e-9) & (input_dbm <= window[1] + 1e-9)
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than three levels from {window[0]:g} to {window[1]:g} dBm")
    carrier_slope, carrier_offset = np.polyfit(input_dbm[inside], np.asarray(carrier_dbm)[inside], 1)
    product_slope, product_offset = np.polyfit(input_dbm[inside], np.asarray(product_dbm)[inside], 1)
    if abs(carrier_slope - 1) > tolerance[0] or abs(product_slope - 3) > tolerance[1]:
        raise MeasurementError(
            f"fitted slopes {carrier_slope:.3f} and {product_slope:.3f}, not 1 and 3, "
            f"from {window[0]:g} to {window[1]:g} dBm")
    iip3 = (carrier_offset - product_offset) / (product_slope - carrier_slope)
    return {
        "iip3_dbm": float(iip3),
        "carrier_slope": float(carrier_slope),
        "carrier_offset_dbm": float(carrier_offset),
        "product_slope": float(product_slope),
        "product_offset_dbm": float(product_offset),
    }


# Small-signal figures

def gain_and_noise(sparam_path, noise_path):
    frequency, s = read(sparam_path, ["s11", "s21", "s12", "s22"], complex_values=True)
    noise_frequency, vectors = read(noise_path, ["inoise"])
    if frequency.size != noise_frequency.size or not np.allclose(frequency, noise_frequency, rtol=1e-9):
        raise MeasurementError(f"{sparam_path.name} and {noise_path.name} are on different sweeps")
    if frequency[0] > SWEEP_HZ[0] * (1 + 1e-9) or frequency[-1] < SWEEP_HZ[1] * (1 - 1e-9):
        raise MeasurementError(f"{sparam_path.name} does not cover {SWEEP_HZ[0]:g} to {SWEEP_HZ[1]:g} Hz")
    return frequency, 20 * np.log10(np.abs(s["s21"])), noise_figure_db(vectors["inoise"], SOURCE_OHMS)


# Output

def write_csv(path, header, columns):
    rows = np.column_stack(columns)
    text = f"# {MADE_BY}\n" + ",".join(header) + "\n"
    text += "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def table(root, compression, small_signal):
    lines = [
        f"Fitted model (model/lna.va) in ngspice, parameters from {root}",
        "",
        f"Two tones at {TWO_TONE_HZ[0] / 1e9:g}/{TWO_TONE_HZ[1] / 1e9:g} GHz, {TONE_CORNER}, power per tone:",
        f"  small-signal gain   {compression['gain_db']:7.2f} dB",
        f"  P1dB input          {compression['p1db_dbm']:7.2f} dBm  (both tones on)",
        f"  IIP3 input          {compression['iip3_dbm']:7.2f} dBm  "
        f"(slopes {compression['carrier_slope']:.3f} and {compression['product_slope']:.3f} "
        f"fitted from {FIT_DBM[0]:g} to {FIT_DBM[1]:g} dBm)",
        "",
        "corner     S21 (dB) at 0.7 / 1.05 / 1.4 GHz   NF (dB) at 0.7 / 1.05 / 1.4 GHz",
    ]
    for corner, (frequency, s21_db, nf_db) in small_signal.items():
        gains = " / ".join(f"{np.interp(f, frequency, s21_db):5.2f}" for f in TABLE_HZ)
        figures = " / ".join(f"{np.interp(f, frequency, nf_db):4.2f}" for f in TABLE_HZ)
        lines.append(f"{corner:<10} {gains:<34} {figures}")
    lines += [
        "",
        f"The port impedances and the gain's shape are fitted from {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz, "
        "the gain's level, noise and cubic term at 1.05 GHz;",
        f"from {SWEEP_HZ[0] / 1e9:g} to {BAND_HZ[0] / 1e9:g} and {BAND_HZ[1] / 1e9:g} to {SWEEP_HZ[1] / 1e9:g} GHz "
        "the records are an extrapolation.",
        "The noise sources are white, so the model's NF stays at its 1.05 GHz value across the sweep.",
        "The cubic term does not saturate, so the gain curve above P1dB is the model's, not the core's.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("root", nargs="?", default=str(ROOT / "build" / "signoff" / "lna" / "spec" / "model"),
                        help="the model bench's run folders, one a corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    args = parser.parse_args()
    root, out = Path(args.root), Path(args.out).resolve()
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    names = model_parameter_names()
    parameters = {corner: read_parameters(root / corner / "model_parameters.txt", names) for corner in CORNERS}
    osdi = compile_model(runs)

    # two tones
    head = model_head("tenor-lband model, two tones against input power", osdi, parameters[TONE_CORNER])
    simulate(runs, f"tones_{TONE_CORNER}", tones_deck(head, TONE_DBM, f"tones_{TONE_CORNER}"))
    levels = [tone_powers(runs / f"tones_{TONE_CORNER}_{level:g}.txt") for level in TONE_DBM]
    carrier, product = (np.array(column) for column in zip(*levels))
    gain = carrier - TONE_DBM
    compression = intercept(TONE_DBM, carrier, product)
    compression["p1db_dbm"] = compression_point(TONE_DBM, gain)
    compression["gain_db"] = float(gain[0])
    write_csv(out / f"compression_{TONE_CORNER}.csv",
              ["input_dbm_per_tone", "output_dbm_per_tone", "im3_dbm", "gain_db"],
              [TONE_DBM, carrier, product, gain])
    (out / f"compression_{TONE_CORNER}.txt").write_text(
        f"# {MADE_BY}\n" + "".join(f"{name} = {value:.6g}\n" for name, value in compression.items())
        + f"fit_from_dbm = {FIT_DBM[0]:g}\nfit_to_dbm = {FIT_DBM[1]:g}\n")

    # gain and noise at each corner
    small_signal = {}
    for corner in CORNERS:
        head = model_head(f"tenor-lband model at {corner}", osdi, parameters[corner])
        simulate(runs, f"sparam_{corner}", sparam_deck(head, f"sparam_{corner}.txt"))
        simulate(runs, f"noise_{corner}", noise_deck(head, f"noise_{corner}.txt"))
        small_signal[corner] = gain_and_noise(runs / f"sparam_{corner}.txt", runs / f"noise_{corner}.txt")
        write_csv(out / f"gain_nf_{corner}.csv", ["frequency_hz", "s21_db", "nf_db"], small_signal[corner])

    summary = table(root, compression, small_signal)
    summary += f"\n{len(CORNERS) * 2 + 1} ngspice runs in {time.monotonic() - started:.0f} s wall time.\n"
    (out / "summary.txt").write_text(f"{MADE_BY}\n\n{summary}")
    print(summary, end="")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model_records: {error}")
