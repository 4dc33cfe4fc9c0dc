"""Tone amplitudes from transient runs."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from .checks import finite_array, finite_scalar, matched_pair
from .errors import DataError

POINTS_PER_PERIOD = 16
MINIMUM_SAMPLES_PER_PERIOD = 8
PERIOD_TOLERANCE = 1e-6


def _whole_periods(f_hz, duration):
    periods = f_hz * duration
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise DataError(
            f"the window of {duration:g} s holds {periods:.9g} periods of {f_hz:g} Hz, "
            "not a whole number"
        )
    return whole


def tone_amplitude(t, v, f_hz, t_start, t_stop):
    """Peak amplitude of one tone, or of each tone in a sequence, in [t_start, t_stop].

    The samples are resampled with a cubic spline onto a uniform grid and one DFT
    bin is taken per tone. Every tone must fit a whole number of periods into
    the window, so it falls exactly on a bin and a tone on any other bin does
    not leak into it.
    """
    time = finite_array("t", t)
    values = finite_array("v", v)
    matched_pair("t", time, "v", values)
    if (np.diff(time) < 0).any():
        raise DataError("t is not sorted")
    t_start = finite_scalar("t_start", t_start)
    t_stop = finite_scalar("t_stop", t_stop)
    if not t_start < t_stop:
        raise DataError(f"t_start {t_start:g} must lie before t_stop {t_stop:g}")
    if t_start < time[0] or t_stop > time[-1]:
        raise DataError(
            f"window [{t_start:g}, {t_stop:g}] s lies outside the data [{time[0]:g}, {time[-1]:g}] s"
        )
    scalar = np.ndim(f_hz) == 0
    tones = finite_array("f_hz", np.atleast_1d(f_hz))
    if (tones <= 0).any():
        raise DataError("tone frequencies must be positive")
    duration = t_stop - t_start
    periods = [_whole_periods(tone, duration) for tone in tones]

    # Drop repeated time points, which the spline cannot take
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]

    # Require the data to resolve the highest tone inside the window
    samples = np.count_nonzero((time >= t_start) & (time <= t_stop))
    needed = MINIMUM_SAMPLES_PER_PERIOD * max(periods)
    if samples < needed:
        raise DataError(
            f"the window holds {samples} samples, at least {needed} are needed "
            f"for {max(tones):g} Hz"
        )

    # Resample onto a uniform grid at least as dense as the data
    count = max(POINTS_PER_PERIOD * max(periods), samples)
    grid = t_start + duration * np.arange(count) / count
    resampled = CubicSpline(time, values)(grid)

    # Take one DFT bin per tone
    index = np.arange(count)
    amplitudes = np.array(
        [
            2 * abs(np.dot(resampled, np.exp(-2j * np.pi * bin_number * index / count))) / count
            for bin_number in periods
        ]
    )
    return float(amplitudes[0]) if scalar else amplitudes


def tone_dbm(amplitude_v, r_ohm=50.0):
    amplitude_v = finite_scalar("amplitude_v", amplitude_v)
    r_ohm = finite_scalar("r_ohm", r_ohm)
    if amplitude_v <= 0:
        raise DataError(f"tone amplitude {amplitude_v} V is not positive")
    if r_ohm <= 0:
        raise DataError(f"r_ohm {r_ohm} is not positive")
    return 10 * math.log10(amplitude_v**2 / (2 * r_ohm) / 1e-3)
