"""Noise figure from ngspice's input-referred noise density."""
import sys

import numpy as np

from .wrdata import MeasurementError, figure, read, run_dir

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 100.0
BAND_HZ = (0.7e9, 1.4e9)


def noise_figure_db(input_noise, source_ohms=SOURCE_OHMS):
    """NF from the total noise referred to the source voltage, in V/sqrt(Hz).

    The source resistor itself must be at T0, so its own share is 4kT0Rs.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise <= 0):
        raise MeasurementError("input noise not positive")
    factor = input_noise**2 / (4 * BOLTZMANN * T0 * source_ohms)
    if np.any(factor < 1 - 1e-6):
        raise MeasurementError("noise factor below 1: source noise missing or wrong temperature")
    return 10 * np.log10(factor)


def figures(frequency, input_noise):
    if frequency.min() > BAND_HZ[0] * (1 + 1e-6) or frequency.max() < BAND_HZ[1] * (1 - 1e-6):
        raise MeasurementError("noise sweep does not cover the band")
    nf = noise_figure_db(input_noise)
    band = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    return {
        "nf_max_db": float(nf[band].max()),
        "nf_1g05_db": float(np.interp(1.05e9, frequency, nf)),
    }


def main():
    frequency, vectors = read(run_dir() / "noise.txt", ["inoise"])
    for name, value in figures(frequency, vectors["inoise"]).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
