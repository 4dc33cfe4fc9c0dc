"""Dual-band gain figures."""

import numpy as np
import pytest

from measure import DataError
from measure.bands import band_figures

GIGAHERTZ = 1e9


def sine_notch(tilt_db):
    """S21 of 14 dB at 24.5 GHz sloping by tilt_db per GHz, minus a 25 dB half sine.

    On a 0.5 GHz grid the lowest point between the centres is at 30.5 GHz,
    where the half sine peaks: 14 + 6*tilt_db - 25 dB.
    """
    frequency = np.arange(20, 40.001, 0.5) * GIGAHERTZ
    offset = frequency / GIGAHERTZ - 24.5
    gain = 14 + tilt_db * offset - 25 * np.sin(np.pi * offset / 12) * ((offset > 0) & (offset < 12))
    return frequency, gain


def test_sine_notch_figures():
    figures = band_figures(*sine_notch(-0.1))
    assert figures["s21_low_db"] == pytest.approx(14.0, abs=1e-9)
    assert figures["s21_high_db"] == pytest.approx(12.8, abs=1e-9)
    assert figures["imbalance_db"] == pytest.approx(1.2, abs=1e-9)
    assert figures["stop_min_db"] == pytest.approx(-11.6, abs=1e-9)
    assert figures["stop_freq_hz"] == pytest.approx(30.5e9)
    assert figures["rejection_db"] == pytest.approx(12.8 + 11.6, abs=1e-9)


def test_weaker_band_sets_rejection_either_way():
    frequency, gain = sine_notch(-0.1)
    mirrored = gain[::-1].copy()
    figures = band_figures(frequency, mirrored, f_low_hz=23.5e9, f_high_hz=35.5e9)
    assert figures["s21_low_db"] == pytest.approx(12.8, abs=1e-9)
    assert figures["s21_high_db"] == pytest.approx(14.0, abs=1e-9)
    assert figures["imbalance_db"] == pytest.approx(1.2, abs=1e-9)
    assert figures["stop_freq_hz"] == pytest.approx(29.5e9)
    assert figures["rejection_db"] == pytest.approx(24.4, abs=1e-9)


def test_centres_interpolated_in_db():
    frequency = np.arange(20, 41) * GIGAHERTZ
    gain = 10 + 0.2 * (frequency / GIGAHERTZ - 20)
    gain[10] = -10
    figures = band_figures(frequency, gain)
    assert figures["s21_low_db"] == pytest.approx(10.9, abs=1e-9)
    assert figures["s21_high_db"] == pytest.approx(13.3, abs=1e-9)
    assert figures["imbalance_db"] == pytest.approx(2.4, abs=1e-9)
    assert figures["stop_freq_hz"] == 30e9
    assert figures["rejection_db"] == pytest.approx(20.9, abs=1e-9)


@pytest.mark.parametrize("deep, shallow", [(27, 33), (33, 27)])
def test_deeper_notch_found_in_either_place(deep, shallow):
    frequency = np.arange(20, 41) * GIGAHERTZ
    gain = np.full(frequency.size, 15.0)
    gain[deep - 20] = -8
    gain[shallow - 20] = -5
    figures = band_figures(frequency, gain)
    assert figures["stop_min_db"] == -8
    assert figures["stop_freq_hz"] == deep * GIGAHERTZ
    assert figures["rejection_db"] == 23


def test_centre_points_left_out_of_notch():
    frequency = np.array([20, 24.5, 30, 36.5, 40]) * GIGAHERTZ
    gain = np.array([0.0, -20.0, 5.0, 10.0, -30.0])
    figures = band_figures(frequency, gain)
    assert figures["stop_min_db"] == 5
    assert figures["stop_freq_hz"] == 30e9
    assert figures["rejection_db"] == -25


def test_sweep_ending_on_centres():
    frequency = np.array([24.5, 30, 36.5]) * GIGAHERTZ
    figures = band_figures(frequency, [14.0, -6.0, 13.0])
    assert figures["rejection_db"] == 19


@pytest.mark.parametrize(
    "frequency, gain, message",
    [
        ([20e9, 30e9, 25e9, 40e9], [1, 2, 3, 4], "not strictly increasing"),
        ([20e9, 30e9, 30e9, 40e9], [1, 2, 3, 4], "not strictly increasing"),
        ([20e9, 40e9], [1, 2], "at least 3"),
        ([20e9, 30e9, 40e9], [1, 2], "has 2 points"),
        ([20e9, 30e9, 40e9], [1, float("nan"), 2], "nan"),
        ([20e9, float("inf"), 40e9], [1, 2, 3], "inf"),
        ([25e9, 30e9, 40e9], [1, 2, 3], "f_low_hz"),
        ([20e9, 30e9, 36e9], [1, 2, 3], "f_high_hz"),
        ([20e9, 24.5e9, 36.5e9, 40e9], [1, 2, 3, 4], "between"),
        ([], [], "empty"),
    ],
)
def test_bad_sweeps_raise(frequency, gain, message):
    with pytest.raises(DataError, match=message):
        band_figures(frequency, gain)


def test_swapped_centres_raise():
    with pytest.raises(DataError, match="below"):
        band_figures(*sine_notch(0), f_low_hz=36.5e9, f_high_hz=24.5e9)


def test_rejection_at_blocker_known_answer():
    frequency, gain = sine_notch(-0.1)
    figures = band_figures(frequency, gain)
    # At 30 GHz: 14 - 0.55 - 25*sin(pi*5.5/12) dB, against the weaker centre of 12.8 dB
    s21_block = 14 - 0.1 * 5.5 - 25 * np.sin(np.pi * 5.5 / 12)
    assert figures["s21_block_db"] == pytest.approx(s21_block, abs=1e-9)
    assert figures["rejection_block_db"] == pytest.approx(12.8 - s21_block, abs=1e-9)
    assert figures["rejection_block_db"] < figures["rejection_db"]


@pytest.mark.parametrize("weak_low", [True, False])
def test_rejection_at_blocker_from_weaker_band(weak_low):
    frequency = np.arange(20, 41) * GIGAHERTZ
    gain = np.full(frequency.size, 18.0)
    # Pull one centre down to 16 dB, put 4 dB at 30 GHz and the notch at 32 GHz
    if weak_low:
        gain[4:6] = 16.0
    else:
        gain[16:18] = 16.0
    gain[10] = 4.0
    gain[12] = -2.0
    figures = band_figures(frequency, gain)
    assert min(figures["s21_low_db"], figures["s21_high_db"]) == pytest.approx(16.0)
    assert figures["s21_block_db"] == pytest.approx(4.0)
    assert figures["rejection_block_db"] == pytest.approx(12.0)
    assert figures["rejection_db"] == pytest.approx(18.0)


def test_blocker_outside_the_bands_fails():
    frequency, gain = sine_notch(0.0)
    with pytest.raises(DataError, match="f_block_hz"):
        band_figures(frequency, gain, f_block_hz=38e9)
    with pytest.raises(DataError, match="f_block_hz"):
        band_figures(frequency, gain, f_block_hz=float("nan"))
