"""Dual-band gain figures."""

import numpy as np

from .checks import finite_array, finite_scalar, increasing_axis, inside, interpolate, matched_pair
from .errors import DataError


def band_figures(freq_hz, s21_db, f_low_hz=24.5e9, f_high_hz=36.5e9, f_block_hz=30e9):
    """Gain at both band centres and the depth of the notch between them.

    The centres are interpolated linearly in dB. The notch is the lowest sweep
    point strictly between the centres, so the sweep must be fine enough to
    resolve it. The rejection at the blocker compares the weaker band centre
    with S21 interpolated at f_block_hz, wherever the notch itself lies.
    """
    frequency = increasing_axis("freq_hz", freq_hz, minimum_points=3)
    gain = finite_array("s21_db", s21_db)
    matched_pair("freq_hz", frequency, "s21_db", gain)
    f_low_hz = finite_scalar("f_low_hz", f_low_hz)
    f_high_hz = finite_scalar("f_high_hz", f_high_hz)
    f_block_hz = finite_scalar("f_block_hz", f_block_hz)
    if not f_low_hz < f_high_hz:
        raise DataError(f"f_low_hz {f_low_hz:g} must lie below f_high_hz {f_high_hz:g}")
    if not f_low_hz < f_block_hz < f_high_hz:
        raise DataError(f"f_block_hz {f_block_hz:g} must lie between f_low_hz {f_low_hz:g} and f_high_hz {f_high_hz:g}")
    inside("f_low_hz", f_low_hz, frequency, "the sweep")
    inside("f_high_hz", f_high_hz, frequency, "the sweep")

    # Interpolate the band centres
    s21_low = float(interpolate(frequency, gain, f_low_hz))
    s21_high = float(interpolate(frequency, gain, f_high_hz))
    s21_block = float(interpolate(frequency, gain, f_block_hz))

    # Find the notch between them
    between = np.flatnonzero((frequency > f_low_hz) & (frequency < f_high_hz))
    if between.size == 0:
        raise DataError("no sweep point lies between the band centres")
    lowest = between[np.argmin(gain[between])]
    stop_min = float(gain[lowest])

    return {
        "s21_low_db": s21_low,
        "s21_high_db": s21_high,
        "imbalance_db": abs(s21_low - s21_high),
        "stop_min_db": stop_min,
        "stop_freq_hz": float(frequency[lowest]),
        "rejection_db": min(s21_low, s21_high) - stop_min,
        "s21_block_db": s21_block,
        "rejection_block_db": min(s21_low, s21_high) - s21_block,
    }
