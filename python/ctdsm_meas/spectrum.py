"""Output spectrum of a bitstream in dB against full scale."""

import numpy as np
from scipy.signal.windows import blackmanharris

from .charge import MeasurementError


def read_bitstream(path):
    """Decisions of a bits file (one 0 or 1 a line) as +-1."""
    try:
        record = np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as exc:
        raise MeasurementError(f"cannot read {path}: {exc}") from exc
    count = len(record)
    if record.ndim != 1 or count < 1024 or count & (count - 1):
        raise MeasurementError(f"{path} holds {count} decisions: need a power of two, at least 1024")
    if not np.isin(record, (0, 1)).all():
        raise MeasurementError(f"{path} holds values other than 0 and 1")
    return 2.0 * record - 1.0


def spectrum_dbfs(record):
    """Amplitude in each FFT bin from DC to half the clock, with the window of
    the SNDR measurement. A full-scale sine (amplitude 1) reads 0 dBFS."""
    record = np.asarray(record, dtype=float)
    window = blackmanharris(len(record))
    amplitude = np.abs(np.fft.rfft(record * window)) / (window.sum() / 2)
    return 20 * np.log10(np.maximum(amplitude, 1e-15))
