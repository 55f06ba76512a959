import numpy as np
import pytest

from ctdsm_meas.charge import MeasurementError
from ctdsm_meas.sndr import sndr_db

COUNT = 1 << 14
OSR = 32


def tone_with_noise(amplitude, sigma, tone_bin=37, seed=5):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * tone_bin * np.arange(COUNT) / COUNT
    return amplitude * np.sin(phase) + rng.normal(0, sigma, COUNT)


def expected(amplitude, sigma):
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 / OSR))


def test_known_sndr():
    assert sndr_db(tone_with_noise(0.5, 0.01), 37, OSR) == pytest.approx(expected(0.5, 0.01), abs=0.5)


def test_double_noise_loses_six_db():
    quiet = sndr_db(tone_with_noise(0.5, 0.01), 37, OSR)
    loud = sndr_db(tone_with_noise(0.5, 0.02), 37, OSR)
    assert quiet - loud == pytest.approx(6.02, abs=0.6)


def test_distortion_counts():
    phase = 2 * np.pi * 37 * np.arange(COUNT) / COUNT
    record = 0.5 * np.sin(phase) + 0.005 * np.sin(2 * phase) + np.random.default_rng(1).normal(0, 1e-4, COUNT)
    assert sndr_db(record, 37, OSR) == pytest.approx(40.0, abs=0.3)


def test_truncated_record_fails():
    with pytest.raises(MeasurementError):
        sndr_db(tone_with_noise(0.5, 0.01)[:-100], 37, OSR)


def test_tone_outside_band_fails():
    with pytest.raises(MeasurementError):
        sndr_db(tone_with_noise(0.5, 0.01, tone_bin=400), 400, OSR)


def test_not_finite_fails():
    record = tone_with_noise(0.5, 0.01)
    record[10] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(record, 37, OSR)
