#!/usr/bin/env python3
"""Datasheet figures of tenor-lband, drawn from a sign-off run's own outputs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.noise import SOURCE_OHMS, noise_figure_db  # noqa: E402
from meas.wrdata import MeasurementError, read  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BAND_HZ = (0.7e9, 1.4e9)
SPARAM_NAMES = ["s11", "s21", "s12", "s22"]
CALIBRATION_NAMES = ["done", "code5", "code4", "code3", "code2", "code1", "code0", "core"]
VDD_TT = 1.8
CORE_TARGET_MA = 4.0
TRIM_WINDOW_PCT = 5.0
DPI = 100
MADE_BY = "scripts/datasheet_plots.py"


# Readers

def sparameters(spec, corner):
    frequency, s = read(Path(spec) / "sparam" / corner / "sparam_wide.txt", SPARAM_NAMES, complex_values=True)
    return frequency, 20 * np.log10(np.abs(s["s11"])), 20 * np.log10(np.abs(s["s21"]))


def noise_figure(spec, corner):
    frequency, vectors = read(Path(spec) / "noise" / corner / "noise.txt", ["inoise"])
    return frequency, noise_figure_db(vectors["inoise"], SOURCE_OHMS)


def calibration(path, vdd=VDD_TT):
    """Time, trim code, core current in mA and the time DONE first rises through half the supply."""
    time, vectors = read(path, CALIBRATION_NAMES)
    half = vdd / 2
    code = np.zeros(time.size, dtype=int)
    for bit in range(5, -1, -1):
        code += (vectors[f"code{bit}"] > half).astype(int) << bit

    done = vectors["done"]
    rising = np.nonzero((done[:-1] <= half) & (done[1:] > half))[0]
    if rising.size == 0:
        raise MeasurementError(f"{path}: DONE never rises through {half:g} V")
    first = rising[0]
    share = (half - done[first]) / (done[first + 1] - done[first])
    done_s = time[first] + share * (time[first + 1] - time[first])
    return time, code, vectors["core"] * 1e3, float(done_s)


def ratio_errors(path):
    """Replica ratio errors in percent, one a line of ratios.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    ratios = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            ratios.append(float(line))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a ratio: {line.strip()!r}") from None
    ratios = np.array(ratios)
    if ratios.size < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasurementError(f"{path}: ratio not finite or not positive")
    return 100 * (ratios - 1)


def name_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a name = value line")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match[1]} is not a number") from None
    return values


def csv_columns(path, names):
    """The named columns of a records CSV, its first line a comment and its second the header."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != names:
        raise MeasurementError(f"{path}: header is not {','.join(names)}")
    try:
        table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: not a number in the table") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: fewer than two rows of {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def compression(records):
    columns = csv_columns(Path(records) / "compression_tt.csv",
                          ["input_dbm_per_tone", "output_dbm_per_tone", "im3_dbm", "gain_db"])
    figures = name_values(Path(records) / "compression_tt.txt")
    needed = ["iip3_dbm", "p1db_dbm", "carrier_slope", "carrier_offset_dbm", "product_slope", "product_offset_dbm"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"{records}/compression_tt.txt: no {', '.join(missing)}")
    return columns, figures


# Figures

def save(figure, path, source):
    source = Path(source).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": MADE_BY, "Description": f"made by {MADE_BY} from {source}"})
    plt.close(figure)
    print(f"{path} ({path.stat().st_size // 1024} kB)")


def shade_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def plot_sparameters(curves, path, spec):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, (frequency, s11_db, s21_db) in curves.items():
        top.plot(frequency / 1e9, s11_db, color=COLOURS[corner], label=corner, linewidth=1)
        bottom.plot(frequency / 1e9, s21_db, color=COLOURS[corner], label=corner, linewidth=1)
    for axis, label in ((top, "S11 (dB)"), (bottom, "S21 (dB)")):
        shade_band(axis)
        axis.set_xscale("log")
        axis.set_ylabel(label)
        axis.grid(True, which="both", linewidth=0.3)
    top.legend(fontsize=8, ncol=4, loc="lower left")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(0.1, 10)
    top.set_title("100 ohm source, 50 ohm load; band shaded", fontsize=9)
    save(figure, path, spec)


def plot_noise(curves, path, spec):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, (frequency, nf_db) in curves.items():
        axis.plot(frequency / 1e9, nf_db, color=COLOURS[corner], label=corner, marker=".", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("noise figure from a 100 ohm source at 290 K", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path, spec)


def plot_calibration(run, path, source):
    time, code, core_ma, done_s = run
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(time * 1e6, code, where="post", color="black", linewidth=1)
    top.set_ylabel("trim code")
    top.set_ylim(-2, 65)
    bottom.plot(time * 1e6, core_ma, color="tab:blue", linewidth=1)
    bottom.axhline(CORE_TARGET_MA, color="0.5", linestyle="--", linewidth=0.8, label=f"{CORE_TARGET_MA:g} mA target")
    bottom.set_ylabel("core current (mA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.axvline(done_s * 1e6, color="tab:red", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    final = code[np.searchsorted(time, done_s)]
    top.text(done_s * 1e6, 60, f"DONE at {done_s * 1e6:.2f} us, code {final} ", color="tab:red",
             fontsize=8, va="top", ha="right")
    bottom.legend(fontsize=8, loc="lower right")
    top.set_title("calibration at tt, 1.8 V", fontsize=9)
    save(figure, path, source)


def plot_trim_error(errors, path, mismatch):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    bins = np.arange(-7, 7.01, 0.5)
    for corner, error in errors.items():
        outside = int(np.sum(np.abs(error) > TRIM_WINDOW_PCT))
        label = f"{corner}: sigma {np.std(error, ddof=1):.2f} %, {outside} of {error.size} outside"
        axis.hist(error, bins=bins, histtype="step", color=COLOURS[corner], label=label, linewidth=1.2)
    for edge in (-TRIM_WINDOW_PCT, TRIM_WINDOW_PCT):
        axis.axvline(edge, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("replica ratio I(M1)/(16 I(MR)) - 1 (%)")
    axis.set_ylabel("samples")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.5)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(True, linewidth=0.3)
    save(figure, path, mismatch)


def plot_compression(sweep, path, records):
    columns, figures = sweep
    level = columns["input_dbm_per_tone"]
    carrier = columns["output_dbm_per_tone"]

    # past the cubic's turning point the model's output falls, which the core does not do
    rising = np.concatenate([[True], np.cumprod(np.diff(carrier) > 0).astype(bool)])
    level, carrier, product = level[rising], carrier[rising], columns["im3_dbm"][rising]

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(level, carrier, "o", color="black", markersize=3, label="carrier, each tone")
    axis.plot(level, product, "s", color="tab:red", markersize=3, label="IM3 product")
    iip3 = figures["iip3_dbm"]
    line = np.array([level[0], iip3 + 2])
    axis.plot(line, figures["carrier_slope"] * line + figures["carrier_offset_dbm"], color="black", linewidth=0.7)
    axis.plot(line, figures["product_slope"] * line + figures["product_offset_dbm"], color="tab:red", linewidth=0.7)
    intercept = figures["carrier_slope"] * iip3 + figures["carrier_offset_dbm"]
    axis.plot([iip3], [intercept], "x", color="tab:blue", markersize=8)
    axis.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, intercept), textcoords="offset points", xytext=(-70, 8), fontsize=8)
    p1db = figures["p1db_dbm"]
    axis.plot([p1db], [np.interp(p1db, level, carrier)], "v", color="tab:blue", markersize=7)
    axis.annotate(f"P1dB {p1db:.1f} dBm", (p1db, np.interp(p1db, level, carrier)), textcoords="offset points",
                  xytext=(-75, 6), fontsize=8)
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.set_title("fitted model at tt, tones at 1.04 and 1.06 GHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, path, records)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "lna" / "spec"),
                        help="a sign-off run's spec folder")
    parser.add_argument("--whole", help="the spec folder holding the whole bench's runs, default the same")
    parser.add_argument("--records", default=str(ROOT / "build" / "records"))
    parser.add_argument("--mismatch", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = Path(args.out)

    # every input read before any figure is drawn
    calibration_file = Path(args.whole or args.spec) / "whole" / "tt" / "calibration.txt"
    scattering = {corner: sparameters(args.spec, corner) for corner in CORNERS}
    noise = {corner: noise_figure(args.spec, corner) for corner in CORNERS}
    calibration_run = calibration(calibration_file)
    errors = {corner: ratio_errors(Path(args.mismatch) / corner / "ratios.txt") for corner in CORNERS}
    sweep = compression(args.records)

    out.mkdir(parents=True, exist_ok=True)
    plot_sparameters(scattering, out / "lna_sparam.png", args.spec)
    plot_noise(noise, out / "lna_noise.png", args.spec)
    plot_calibration(calibration_run, out / "lna_calibration.png", calibration_file)
    plot_trim_error(errors, out / "lna_trim_error.png", args.mismatch)
    plot_compression(sweep, out / "lna_compression.png", args.records)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")
