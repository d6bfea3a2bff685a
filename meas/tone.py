"""Amplitude of a tone in a transient record, and the transducer gain of the whole bench."""
import sys

import numpy as np

from .wrdata import MeasurementError, figure, read, run_dir

TONE_HZ = 1.05e9
SOURCE_OHMS = 100.0
LOAD_OHMS = 50.0


def amplitude(time, voltage, frequency, cycles):
    """Peak amplitude at one frequency over the last whole cycles, by least squares.

    The transient's time points are not evenly spaced, so a fit replaces the DFT.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    span = cycles / frequency
    if time[-1] - time[0] < span * (1 - 1e-6):
        raise MeasurementError(f"record shorter than {cycles} cycles")
    window = time >= time[-1] - span
    if window.sum() < 8 * cycles:
        raise MeasurementError("too few points a cycle")
    phase = 2 * np.pi * frequency * time[window]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    weights, *_ = np.linalg.lstsq(basis, voltage[window], rcond=None)
    return float(np.hypot(weights[0], weights[1]))


def transducer_gain_db(source_peak, output_peak, source_ohms=SOURCE_OHMS, load_ohms=LOAD_OHMS):
    """|S21| in dB from the open-circuit source amplitude and the load's amplitude."""
    if source_peak <= 0 or output_peak <= 0:
        raise MeasurementError("tone not found")
    return 20 * np.log10(2 * output_peak / source_peak * np.sqrt(source_ohms / load_ohms))


def main():
    time, vectors = read(run_dir() / "tone.txt", ["source", "output"])
    cycles = 10
    source = amplitude(time, vectors["source"], TONE_HZ, cycles)
    output = amplitude(time, vectors["output"], TONE_HZ, cycles)
    figure("gain_db", transducer_gain_db(source, output))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tone: {error}")
