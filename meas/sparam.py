"""S-parameter figures: band match and gain, Rollett K and |Delta|."""
import os
import re
import sys

import numpy as np
import skrf

from .wrdata import MeasurementError, figure, read, run_dir

BAND_HZ = (0.7e9, 1.4e9)
STABILITY_HZ = (0.1e9, 10e9)
PORT_OHMS = (100.0, 50.0)
NAMES = ["s11", "s21", "s12", "s22"]
HELD_TRIMS = 4  # bench/sparam_held.sp: both ends of the temperature range by both ends of the supply


def network(frequency, s11, s21, s12, s22, z0=PORT_OHMS):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=list(z0))


def within(frequency, span):
    mask = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    if mask.sum() < 2 or frequency.min() > span[0] * (1 + 1e-6) or frequency.max() < span[1] * (1 - 1e-6):
        raise MeasurementError(f"sweep does not cover {span[0]:.3g} to {span[1]:.3g} Hz")
    return mask


def figures(net):
    frequency = net.f
    band = within(frequency, BAND_HZ)
    wide = within(frequency, STABILITY_HZ)
    s = net.s
    s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))
    s21_db = 20 * np.log10(np.abs(s[:, 1, 0]))
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    rollett = net.stability
    return {
        "s11_max_db": float(s11_db[band].max()),
        "s21_min_db": float(s21_db[band].min()),
        "s21_1g05_db": float(np.interp(1.05e9, frequency, s21_db)),
        "k_min": float(rollett[wide].min()),
        "delta_max": float(delta[wide].max()),
    }


def merged(*sweeps):
    """One sweep from several (frequency, {name: values}) pairs, with repeated points dropped."""
    frequency = np.concatenate([sweep[0] for sweep in sweeps])
    order = np.argsort(frequency, kind="stable")
    keep = np.concatenate([[True], np.diff(frequency[order]) > 0])
    names = sweeps[0][1].keys()
    values = {name: np.concatenate([sweep[1][name] for sweep in sweeps])[order][keep] for name in names}
    return frequency[order][keep], values


def held_s21_min_db(sweeps):
    """Worst S21 in band over one corner's sweeps, each with the code of another trim held."""
    if len(sweeps) != HELD_TRIMS:
        raise MeasurementError(f"{len(sweeps)} held-code sweeps, expected {HELD_TRIMS}")
    worst = []
    for frequency, s in sweeps:
        band = within(frequency, BAND_HZ)
        worst.append(20 * np.log10(np.abs(s["s21"][band])).min())
    return float(min(worst))


def check_sweep_conditions(log, temp, supply):
    """Fails unless every held-code sweep ran at the corner's own temperature and supply."""
    for hold in range(HELD_TRIMS):
        for name, want, tolerance in (("temp", temp, 1e-6), ("supply", supply, 1e-4)):
            found = re.findall(rf"^sweep_{name}_{hold} = (\S+)$", log, flags=re.MULTILINE)
            if len(found) != 1:
                raise MeasurementError(f"sweep {hold}: {len(found)} lines of its {name}, expected 1")
            try:
                value = float(found[0])
            except ValueError:
                raise MeasurementError(f"sweep {hold}: {name} {found[0]!r} is not a number") from None
            if abs(value - want) > tolerance:
                raise MeasurementError(f"sweep {hold} ran at {name} {value:g}, not the corner's {want:g}")


def main_held():
    folder = run_dir()
    files = sorted(folder.glob("sparam_held_*.txt"))
    expected = [folder / f"sparam_held_{hold}.txt" for hold in range(HELD_TRIMS)]
    if files != sorted(expected):
        raise MeasurementError(f"held-code sweeps {[f.name for f in files]}, expected {HELD_TRIMS}")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    try:
        temp, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP or SIGNOFF_VDD is not set to a number") from None
    check_sweep_conditions(log.read_text(), temp, supply)
    figure("s21_held_min_db", held_s21_min_db([read(path, NAMES, complex_values=True) for path in expected]))


def main():
    folder = run_dir()
    frequency, s = merged(read(folder / "sparam_band.txt", NAMES, complex_values=True),
                          read(folder / "sparam_wide.txt", NAMES, complex_values=True))
    for name, value in figures(network(frequency, s["s11"], s["s21"], s["s12"], s["s22"])).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["held"]:
            main_held()
        elif sys.argv[1:]:
            raise MeasurementError(f"unknown arguments {sys.argv[1:]}")
        else:
            main()
    except MeasurementError as error:
        sys.exit(f"sparam: {error}")
