"""Signal to noise and distortion ratio of a bitstream, in band."""

import numpy as np
from scipy.signal.windows import blackmanharris

from .charge import MeasurementError

# Blackman-Harris main lobe, bins each side of the tone
LOBE = 3


def _power(bits, tone_bin, osr):
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 1024 or count & (count - 1):
        raise MeasurementError(f"record of {count} points: need a power of two, at least 1024")
    if not np.all(np.isfinite(bits)):
        raise MeasurementError("record holds values that are not finite")
    band = count // (2 * osr)
    if not LOBE < tone_bin - LOBE and tone_bin + LOBE <= band:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band of {band} bins")
    window = blackmanharris(count)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    # a full-scale sine's power summed over its lobe
    full_scale = count * np.sum(window**2) / 4
    return power, band, full_scale


def sndr_parts(bits, tone_bin, osr):
    """Tone power and in-band noise and distortion power of a record, both
    relative to a full-scale sine.

    The tone's power is the sum over its main lobe; everything else in band,
    apart from the first bins at DC, counts as noise and distortion.
    """
    power, band, full_scale = _power(bits, tone_bin, osr)
    tone = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    rest = power[LOBE:band + 1].sum() - tone
    if rest <= 0:
        raise MeasurementError("no noise in band")
    return tone / full_scale, rest / full_scale


def sndr_db(bits, tone_bin, osr):
    """SNDR in dB of a record over the band up to fs / (2 osr)."""
    tone, rest = sndr_parts(bits, tone_bin, osr)
    return 10 * np.log10(tone / rest)


def pooled_sndr_db(parts):
    """SNDR of several records taken together: all their tone power over all
    their noise and distortion, from (tone, rest) pairs of sndr_parts."""
    parts = list(parts)
    if not parts:
        raise MeasurementError("no records to pool")
    tone = sum(item[0] for item in parts)
    rest = sum(item[1] for item in parts)
    if not (np.isfinite(tone) and np.isfinite(rest)) or tone <= 0 or rest <= 0:
        raise MeasurementError("records to pool hold no tone or no noise")
    return 10 * np.log10(tone / rest)


def harmonics_dbfs(bits, tone_bin, osr, orders=(2, 3, 4, 5)):
    """Level of each harmonic that falls in band, in dBFS, summed over the part
    of its lobe that lies in band."""
    power, band, full_scale = _power(bits, tone_bin, osr)
    levels = {}
    for order in orders:
        centre = order * tone_bin
        if centre > band:
            continue
        lobe = power[centre - LOBE:min(centre + LOBE, band) + 1].sum()
        levels[order] = 10 * np.log10(max(lobe / full_scale, 1e-30))
    return levels
