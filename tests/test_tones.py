"""Tone amplitudes and the two-tone intercept."""

import numpy as np
import pytest

from measure import DataError
from measure.linearity import iip3_dbm
from measure.spice import read_wrdata
from measure.tones import tone_amplitude, tone_dbm

# A 2 ns window holds whole periods of every tone below
START, STOP = 0.5e-9, 2.5e-9
TONES = [(24.5e9, 1.0, 0.3), (25.5e9, 1e-3, 1.1), (1e9, 0.25, -0.7), (36.5e9, 0.05, 2.0)]


def uneven_grid(stop=3e-9, step=0.6e-12, seed=7):
    """Time points with steps drawn between 0.3 and 1.7 times step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tones_on(time, tones, offset=0.2):
    return offset + sum(amplitude * np.sin(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in tones)


def test_tones_on_uneven_grid():
    time = uneven_grid()
    values = tones_on(time, TONES)
    assert np.ptp(np.diff(time)) > 0.5e-12
    for frequency, amplitude, _ in TONES:
        assert tone_amplitude(time, values, frequency, START, STOP) == pytest.approx(amplitude, rel=1e-3)


def test_several_tones_at_once():
    time = uneven_grid()
    values = tones_on(time, TONES)
    frequencies = [frequency for frequency, _, _ in TONES]
    amplitudes = tone_amplitude(time, values, frequencies, START, STOP)
    np.testing.assert_allclose(amplitudes, [amplitude for _, amplitude, _ in TONES], rtol=1e-3)


def test_strong_tone_does_not_leak():
    time = uneven_grid()
    values = tones_on(time, [(24.5e9, 1.0, 0.3), (25.5e9, 1e-3, 1.1)])
    assert tone_amplitude(time, values, 25e9, START, STOP) < 1e-6
    assert tone_amplitude(time, values, 24e9, START, STOP) < 1e-6
    assert tone_amplitude(time, values, 25.5e9, START, STOP) == pytest.approx(1e-3, rel=1e-3)


def test_weak_tone_next_to_strong_one_either_side():
    time = uneven_grid()
    below = tones_on(time, [(24.5e9, 1e-3, 0.0), (25.5e9, 1.0, 0.0)])
    above = tones_on(time, [(24.5e9, 1.0, 0.0), (25.5e9, 1e-3, 0.0)])
    assert tone_amplitude(time, below, 24.5e9, START, STOP) == pytest.approx(1e-3, rel=1e-3)
    assert tone_amplitude(time, above, 25.5e9, START, STOP) == pytest.approx(1e-3, rel=1e-3)
    assert tone_amplitude(time, below, 25.5e9, START, STOP) == pytest.approx(1.0, rel=1e-3)


def test_period_tolerance():
    time = uneven_grid()
    values = tones_on(time, TONES)
    assert tone_amplitude(time, values, 24.5e9 * (1 + 5e-7), START, STOP) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(DataError, match="whole number"):
        tone_amplitude(time, values, 24.5e9 * (1 + 2e-6), START, STOP)


@pytest.mark.parametrize("frequency", [24.75e9, 0.25e9, 0.1e9])
def test_tone_off_the_window_grid_raises(frequency):
    time = uneven_grid()
    with pytest.raises(DataError, match="whole number"):
        tone_amplitude(time, tones_on(time, TONES), frequency, START, STOP)


def test_repeated_time_points_accepted():
    time = uneven_grid()
    time = np.sort(np.concatenate((time, time[100:110])))
    values = tones_on(time, TONES)
    assert tone_amplitude(time, values, 24.5e9, START, STOP) == pytest.approx(1.0, rel=1e-3)


def test_ngspice_transient(simulate):
    folder = simulate("two_tone_sum.cir")
    data = read_wrdata(folder / "two_tone_sum.txt", columns=2)
    time, values = data[:, 0], data[:, 1]
    assert tone_amplitude(time, values, 24.5e9, 1e-9, 3e-9) == pytest.approx(0.5, rel=1e-3)
    assert tone_amplitude(time, values, 25.5e9, 1e-9, 3e-9) == pytest.approx(0.01, rel=1e-3)
    assert tone_amplitude(time, values, 25e9, 1e-9, 3e-9) < 1e-5


@pytest.mark.parametrize(
    "start, stop, message",
    [
        (-1e-9, 1e-9, "outside"),
        (1.5e-9, 3.5e-9, "outside"),
        (2.5e-9, 0.5e-9, "before"),
    ],
)
def test_bad_windows_raise(start, stop, message):
    time = uneven_grid()
    with pytest.raises(DataError, match=message):
        tone_amplitude(time, tones_on(time, TONES), 1e9, start, stop)


def test_too_few_points_raise():
    time = np.linspace(0, 3e-9, 200)
    with pytest.raises(DataError, match="samples"):
        tone_amplitude(time, tones_on(time, TONES), 24.5e9, START, STOP)


def test_bad_traces_raise():
    time = uneven_grid()
    values = tones_on(time, TONES)
    with pytest.raises(DataError, match="points"):
        tone_amplitude(time, values[:-1], 24.5e9, START, STOP)
    with pytest.raises(DataError, match="sorted"):
        tone_amplitude(time[::-1], values, 24.5e9, START, STOP)
    values[500] = np.nan
    with pytest.raises(DataError, match="nan"):
        tone_amplitude(time, values, 24.5e9, START, STOP)
    with pytest.raises(DataError, match="positive"):
        tone_amplitude(time, tones_on(time, TONES), -24.5e9, START, STOP)


# Power

def test_tone_dbm():
    assert tone_dbm(1.0) == pytest.approx(10.0)
    assert tone_dbm(0.1) == pytest.approx(-10.0)
    assert tone_dbm(1.0, r_ohm=100) == pytest.approx(10 * np.log10(5))


@pytest.mark.parametrize("amplitude, resistance", [(0.0, 50), (-0.1, 50), (float("nan"), 50), (0.1, 0)])
def test_bad_power_raises(amplitude, resistance):
    with pytest.raises(DataError):
        tone_dbm(amplitude, resistance)


# Intercept

def test_iip3():
    assert iip3_dbm(-30, -10, -50) == pytest.approx(-10)
    assert iip3_dbm(-25, 0, -30) == pytest.approx(-10)
    assert iip3_dbm(-30, -10, -10.5) == pytest.approx(-29.75)


@pytest.mark.parametrize(
    "p_in, fundamental, im3", [(-30, -10, -10), (-30, -10, -5), (float("nan"), -10, -50), (-30, -10, float("inf"))]
)
def test_bad_iip3_raises(p_in, fundamental, im3):
    with pytest.raises(DataError):
        iip3_dbm(p_in, fundamental, im3)
