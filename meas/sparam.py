"""S-parameter figures: band match and gain, Rollett K and |Delta|."""
import sys

import numpy as np
import skrf

from .wrdata import MeasurementError, figure, read, run_dir

BAND_HZ = (0.7e9, 1.4e9)
STABILITY_HZ = (0.1e9, 10e9)
PORT_OHMS = (100.0, 50.0)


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


def main():
    names = ["s11", "s21", "s12", "s22"]
    folder = run_dir()
    frequency, s = merged(read(folder / "sparam_band.txt", names, complex_values=True),
                          read(folder / "sparam_wide.txt", names, complex_values=True))
    for name, value in figures(network(frequency, s["s11"], s["s21"], s["s12"], s["s22"])).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"sparam: {error}")
