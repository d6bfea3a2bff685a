import numpy as np
import pytest

from meas import tone
from meas.wrdata import MeasurementError

FREQUENCY = 1.05e9


def record(peak, cycles=12, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 12e-12, size=int(cycles / FREQUENCY / 7e-12) + 200)
    time = np.cumsum(steps)
    time = time[time <= cycles / FREQUENCY]
    voltage = 0.9 + peak * np.sin(2 * np.pi * FREQUENCY * time + 0.4) \
        + 0.2 * peak * np.cos(4 * np.pi * FREQUENCY * time)
    return time, voltage


def test_known_amplitude_uneven_steps():
    time, voltage = record(0.3)
    assert tone.amplitude(time, voltage, FREQUENCY, 10) == pytest.approx(0.3, rel=2e-3)


def test_gain_known():
    # 0.1 V open-circuit source, 0.1 V on 50 ohm: |S21| = 2 * sqrt(100/50)
    assert tone.transducer_gain_db(0.1, 0.1) == pytest.approx(9.0309, abs=1e-3)
    assert tone.transducer_gain_db(0.1, 0.05) == pytest.approx(3.0103, abs=1e-3)


def test_short_record_fails():
    time, voltage = record(0.3, cycles=5)
    with pytest.raises(MeasurementError):
        tone.amplitude(time, voltage, FREQUENCY, 10)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError):
        tone.transducer_gain_db(0.1, 0.0)
