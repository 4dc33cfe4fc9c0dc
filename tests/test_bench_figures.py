"""Port figures of rf and the S21 reference of tran."""

import sys
import warnings

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402
import tran  # noqa: E402
from measure import MeasureError  # noqa: E402

with warnings.catch_warnings():
    warnings.simplefilter("ignore")
    import skrf

FREQUENCY = np.array([20e9, 24.5e9, 30e9, 36.5e9, 42e9])


def network(s11, s21, s12, s22, frequency=FREQUENCY):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50, name="probe")


def at_bands(low, high):
    """Values at the sweep points, with LOW at 24.5 GHz and HIGH at 36.5 GHz."""
    return np.array([low, low, (low + high) / 2, high, high], dtype=complex)


def test_port_figures_take_each_term_at_each_band():
    print("port figures from a two-port with a distinct value in every term and band")
    pair = network(s11=at_bands(0.1, 0.2), s21=at_bands(10, 8),
                   s12=at_bands(0.01, 0.001j), s22=at_bands(-0.5, 0.25))
    found = rf.port_figures(pair)
    expected = {
        "s11_low_db": -20.0, "s11_high_db": 20 * np.log10(0.2),
        "s22_low_db": 20 * np.log10(0.5), "s22_high_db": 20 * np.log10(0.25),
        "s12_low_db": -40.0, "s12_high_db": -60.0,
    }
    assert found == pytest.approx(expected, abs=1e-9)


def test_port_figures_do_not_mix_up_the_reverse_terms():
    print("S12 against S21 and S22 against S11, in both orders")
    forward = network(s11=at_bands(0.1, 0.1), s21=at_bands(10, 10), s12=at_bands(0.01, 0.01), s22=at_bands(0.5, 0.5))
    reverse = network(s11=at_bands(0.5, 0.5), s21=at_bands(0.01, 0.01), s12=at_bands(10, 10), s22=at_bands(0.1, 0.1))
    assert rf.port_figures(forward)["s12_low_db"] == pytest.approx(-40)
    assert rf.port_figures(reverse)["s12_low_db"] == pytest.approx(20)
    assert rf.port_figures(forward)["s22_high_db"] == pytest.approx(20 * np.log10(0.5))
    assert rf.port_figures(reverse)["s22_high_db"] == pytest.approx(-20)


def test_port_figures_need_both_band_centres():
    print("a sweep that stops below 36.5 GHz")
    short = FREQUENCY[:3]
    pair = network(s11=0.1, s21=10, s12=0.01, s22=0.5, frequency=short)
    with pytest.raises(MeasureError):
        rf.port_figures(pair)


def test_port_figures_refuse_a_dead_output():
    print("S22 exactly zero has no dB value")
    pair = network(s11=at_bands(0.1, 0.1), s21=at_bands(10, 10), s12=at_bands(0.01, 0.01), s22=at_bands(0, 0))
    with pytest.raises(MeasureError):
        rf.port_figures(pair)


@pytest.mark.parametrize("ratio, expected", [(0.5, 0.0), (5.0, 20.0), (-5j, 20.0), (0.05, -20.0)])
def test_s21_is_twice_the_output_over_the_emf(ratio, expected):
    print(f"output over EMF {ratio} gives S21 {expected} dB")
    assert tran.s21_db(ratio) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ratio", [0.0, float("nan"), float("inf"), None])
def test_s21_refuses_a_missing_output(ratio):
    with pytest.raises(MeasureError):
        tran.s21_db(ratio)


def test_tone_s21_from_waveforms():
    print("two tones through a known gain, each read against the summed EMF")
    step = 0.25e-12
    time = np.arange(0, 2e-9 + step / 2, step)
    low = 0.01 * np.sin(2 * np.pi * 24.5e9 * time)
    high = 0.01 * np.sin(2 * np.pi * 36.5e9 * time)
    drive = low + high
    out = 2.5 * low + 0.25 * high
    assert tran.tone_s21_db(time, out, drive, 24.5e9, 0, 2e-9) == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert tran.tone_s21_db(time, out, drive, 36.5e9, 0, 2e-9) == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def test_tone_s21_refuses_a_silent_source():
    step = 0.25e-12
    time = np.arange(0, 2e-9 + step / 2, step)
    out = 0.01 * np.sin(2 * np.pi * 24.5e9 * time)
    with pytest.raises(MeasureError):
        tran.tone_s21_db(time, out, 0 * time, 24.5e9, 0, 2e-9)
