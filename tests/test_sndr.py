import numpy as np
import pytest

from ctdsm_meas.charge import MeasurementError
from ctdsm_meas.sndr import harmonics_dbfs, pooled_sndr_db, sndr_db, sndr_parts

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


def test_parts_give_the_ratio_and_full_scale():
    record = tone_with_noise(0.5, 0.01)
    tone, rest = sndr_parts(record, 37, OSR)
    assert 10 * np.log10(tone) == pytest.approx(20 * np.log10(0.5), abs=0.05)
    assert 10 * np.log10(tone / rest) == pytest.approx(sndr_db(record, 37, OSR))


def test_pooled_weighs_noise_not_decibels():
    quiet = sndr_parts(tone_with_noise(0.5, 0.01, seed=2), 37, OSR)
    loud = sndr_parts(tone_with_noise(0.5, 0.03, seed=3), 37, OSR)
    # equal tones: the pooled noise is the mean of 1 and 9 times the quiet one's
    expected_pooled = expected(0.5, 0.01) - 10 * np.log10(5)
    assert pooled_sndr_db([quiet, loud]) == pytest.approx(expected_pooled, abs=0.5)
    assert pooled_sndr_db([loud, quiet]) == pytest.approx(pooled_sndr_db([quiet, loud]))


def test_pooled_without_records_fails():
    with pytest.raises(MeasurementError):
        pooled_sndr_db([])


def test_harmonic_level_in_dbfs():
    phase = 2 * np.pi * 37 * np.arange(COUNT) / COUNT
    record = 0.5 * np.sin(phase) + 0.001 * np.sin(3 * phase)
    levels = harmonics_dbfs(record, 37, OSR, orders=(2, 3, 7))
    assert levels[3] == pytest.approx(-60.0, abs=0.1)
    assert levels[2] < -150
    # 7 x 37 lies above the band's 256 bins
    assert 7 not in levels
