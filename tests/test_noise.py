"""Noise figure."""

import numpy as np
import pytest

from measure import DataError
from measure.noise import BOLTZMANN, nf_at, noise_figure_db
from measure.spice import read_wrdata

REFERENCE_NOISE = 4 * BOLTZMANN * 290 * 50


def pad_results(folder, noise_file, gain_columns):
    noise = read_wrdata(folder / noise_file, columns=2)
    gain = read_wrdata(folder / "pad_gain.txt", columns=5)
    np.testing.assert_array_equal(noise[:, 0], gain[:, 0])
    return noise[:, 0], noise[:, 1], gain[:, gain_columns[0]] + 1j * gain[:, gain_columns[1]]


# Resistive pads simulated by ngspice

@pytest.mark.parametrize(
    "noise_file, gain_columns, loss_db",
    [("pad6_noise.txt", (1, 2), 20 * np.log10(2)), ("pad10_noise.txt", (3, 4), 10.0)],
)
def test_pad_noise_figure_equals_loss(simulate, noise_file, gain_columns, loss_db):
    folder = simulate("pad_noise.cir")
    frequency, noise, gain = pad_results(folder, noise_file, gain_columns)
    figure = noise_figure_db(noise, gain)
    np.testing.assert_allclose(figure, loss_db, atol=0.05)
    assert nf_at(frequency, noise, gain, 24.5e9) == pytest.approx(loss_db, abs=0.05)
    assert nf_at(frequency, noise, np.abs(gain), 36.5e9) == pytest.approx(loss_db, abs=0.05)


def test_warm_pad_noise_figure(simulate):
    # At 27 C a pad of loss L has F = 1 + (L - 1) * T / T0
    folder = simulate("pad_noise.cir")
    _, noise, gain = pad_results(folder, "pad6_noise_27c.txt", (1, 2))
    expected = 10 * np.log10(1 + 3 * 300.15 / 290)
    np.testing.assert_allclose(noise_figure_db(noise, gain), expected, atol=0.01)
    assert expected - 20 * np.log10(2) > 0.1


# Known answers

def test_reference_noise_gives_3_db():
    assert noise_figure_db(REFERENCE_NOISE, 1.0) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise_figure_db(REFERENCE_NOISE * 4, -2.0) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise_figure_db(REFERENCE_NOISE * 4, 2j) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise_figure_db(REFERENCE_NOISE * 9, 1.0) == pytest.approx(10.0, abs=1e-9)


def test_source_resistance_and_temperature():
    noise = 4 * BOLTZMANN * 300 * 100
    assert noise_figure_db(noise, 1.0, r_source_ohm=100, t0_k=300) == pytest.approx(10 * np.log10(2))
    assert noise_figure_db(noise, 1.0) == pytest.approx(10 * np.log10(1 + 2 * 300 / 290))


def test_arrays_keep_their_order():
    noise = REFERENCE_NOISE * np.array([1.0, 9.0, 0.25])
    figure = noise_figure_db(noise, np.array([1.0, 1.0, 0.5]))
    np.testing.assert_allclose(figure, [10 * np.log10(2), 10.0, 10 * np.log10(2)])
    assert isinstance(noise_figure_db(REFERENCE_NOISE, 1.0), float)


def test_nf_at_interpolates_between_points():
    frequency = [20e9, 30e9]
    noise = REFERENCE_NOISE * np.array([1.0, 3.0])
    assert nf_at(frequency, noise, [1.0, 1.0], 20e9) == pytest.approx(10 * np.log10(2))
    assert nf_at(frequency, noise, [1.0, 1.0], 30e9) == pytest.approx(10 * np.log10(4))
    assert nf_at(frequency, noise, [1.0, 1.0], 25e9) == pytest.approx(10 * np.log10(3))
    assert nf_at(frequency, noise[::-1], [1.0, 1.0], 22.5e9) == pytest.approx(10 * np.log10(3.5))


@pytest.mark.parametrize(
    "noise, gain, message",
    [
        (-REFERENCE_NOISE, 1.0, "not positive"),
        (0.0, 1.0, "not positive"),
        (REFERENCE_NOISE, 0.0, "zero"),
        (float("nan"), 1.0, "nan"),
        (REFERENCE_NOISE, float("nan"), "nan"),
        ([REFERENCE_NOISE] * 3, [1.0, 1.0], "points"),
        ([], 1.0, "empty"),
    ],
)
def test_bad_noise_raises(noise, gain, message):
    with pytest.raises(DataError, match=message):
        noise_figure_db(noise, gain)


def test_bad_constants_raise():
    with pytest.raises(DataError):
        noise_figure_db(REFERENCE_NOISE, 1.0, r_source_ohm=0)
    with pytest.raises(DataError):
        noise_figure_db(REFERENCE_NOISE, 1.0, t0_k=-290)


def test_nf_at_bad_inputs_raise():
    frequency = [20e9, 30e9]
    noise = [REFERENCE_NOISE] * 2
    with pytest.raises(DataError, match="outside"):
        nf_at(frequency, noise, [1.0, 1.0], 31e9)
    with pytest.raises(DataError, match="not strictly increasing"):
        nf_at(frequency[::-1], noise, [1.0, 1.0], 25e9)
    with pytest.raises(DataError, match="points"):
        nf_at(frequency, noise, [1.0, 1.0, 1.0], 25e9)
    with pytest.raises(DataError, match="points"):
        nf_at([20e9, 25e9, 30e9], noise, [1.0, 1.0], 25e9)
