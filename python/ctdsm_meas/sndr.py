"""Signal to noise and distortion ratio of a bitstream, in band."""

import numpy as np
from scipy.signal.windows import blackmanharris

from .charge import MeasurementError

# Blackman-Harris main lobe, bins each side of the tone
LOBE = 3


def sndr_db(bits, tone_bin, osr):
    """SNDR in dB of a record over the band up to fs / (2 osr).

    The tone's power is the sum over its main lobe; everything else in band,
    apart from the first bins at DC, counts as noise and distortion.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 1024 or count & (count - 1):
        raise MeasurementError(f"record of {count} points: need a power of two, at least 1024")
    if not np.all(np.isfinite(bits)):
        raise MeasurementError("record holds values that are not finite")
    band = count // (2 * osr)
    if not LOBE < tone_bin - LOBE and tone_bin + LOBE <= band:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band of {band} bins")
    power = np.abs(np.fft.rfft(bits * blackmanharris(count))) ** 2
    tone = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    rest = power[LOBE:band + 1].sum() - tone
    if rest <= 0:
        raise MeasurementError("no noise in band")
    return 10 * np.log10(tone / rest)
