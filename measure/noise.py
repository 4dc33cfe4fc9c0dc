"""Noise figure from ngspice noise analysis."""

import numpy as np

from .checks import finite_array, finite_scalar, increasing_axis, inside, interpolate, matched_pair
from .errors import DataError

BOLTZMANN = 1.380649e-23


def _noise_factor(noise, gain_squared, r_source_ohm, t0_k):
    return 1 + noise / (4 * BOLTZMANN * t0_k * r_source_ohm * gain_squared)


def _check_terms(onoise_v2_hz, gain, r_source_ohm, t0_k):
    scalar = np.ndim(onoise_v2_hz) == 0 and np.ndim(gain) == 0
    noise = finite_array("onoise_v2_hz", np.atleast_1d(onoise_v2_hz))
    gain = finite_array("gain", np.atleast_1d(gain), dtype=complex)
    if noise.size != gain.size and gain.size != 1:
        raise DataError(f"onoise_v2_hz has {noise.size} points but gain has {gain.size}")
    if (noise <= 0).any():
        index = int(np.flatnonzero(noise <= 0)[0])
        raise DataError(
            f"output noise density {noise[index]} V^2/Hz at index {index} is not positive"
        )
    gain_squared = np.abs(gain) ** 2
    if (gain_squared == 0).any():
        raise DataError("gain is zero")
    r_source_ohm = finite_scalar("r_source_ohm", r_source_ohm)
    t0_k = finite_scalar("t0_k", t0_k)
    if r_source_ohm <= 0 or t0_k <= 0:
        raise DataError("r_source_ohm and t0_k must be positive")
    return scalar, noise, gain_squared, r_source_ohm, t0_k


def noise_figure_db(onoise_v2_hz, gain, r_source_ohm=50.0, t0_k=290.0):
    """Noise figure in dB from the added output noise and the EMF-to-output gain.

    The noise is a power density in V^2/Hz. ngspice writes onoise_spectrum in
    V/sqrt(Hz) unless 'set sqrnoise' is given, so square it otherwise. The source
    resistor must be noiseless (noisy=0) so that only the added noise is read.
    Note that ngspice simulates at 27 C by default while T0 is 290 K.
    """
    scalar, noise, gain_squared, r_source_ohm, t0_k = _check_terms(
        onoise_v2_hz, gain, r_source_ohm, t0_k
    )
    figure = 10 * np.log10(_noise_factor(noise, gain_squared, r_source_ohm, t0_k))
    return float(figure[0]) if scalar else figure


def nf_at(freq_hz, onoise_v2_hz, gain, f_hz, r_source_ohm=50.0, t0_k=290.0):
    """Noise figure in dB at f_hz, from noise and |gain|^2 interpolated linearly."""
    frequency = increasing_axis("freq_hz", freq_hz)
    _, noise, gain_squared, r_source_ohm, t0_k = _check_terms(
        onoise_v2_hz, gain, r_source_ohm, t0_k
    )
    matched_pair("freq_hz", frequency, "onoise_v2_hz", noise)
    matched_pair("freq_hz", frequency, "gain", gain_squared)
    f_hz = finite_scalar("f_hz", f_hz)
    inside("f_hz", f_hz, frequency, "the sweep")

    noise_at = interpolate(frequency, noise, f_hz)
    gain_at = interpolate(frequency, gain_squared, f_hz)
    return float(10 * np.log10(_noise_factor(noise_at, gain_at, r_source_ohm, t0_k)))
