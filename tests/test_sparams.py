"""Two-port S-parameters."""

import warnings

import numpy as np
import pytest

from measure import DataError
from measure.sparams import db_at, mu, mu_min, read_touchstone

with warnings.catch_warnings():
    warnings.simplefilter("ignore")
    import skrf


def network(frequency, s11, s21, s12, s22):
    s = np.stack(
        [np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2
    ).astype(complex)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50, name="probe")


def constant(value, count):
    return np.full(count, value, dtype=complex)


# Files written by ngspice

def test_series_resistor(simulate):
    folder = simulate("series_resistor.cir")
    pair = read_touchstone(folder / "series_resistor.s2p")
    assert pair.nports == 2 and len(pair.f) == 11
    assert db_at(pair, 2, 1, 30e9) == pytest.approx(20 * np.log10(2 / 3), abs=1e-5)
    assert db_at(pair, 1, 1, 30e9) == pytest.approx(20 * np.log10(1 / 3), abs=1e-5)
    assert db_at(pair, 1, 2, 24.5e9) == pytest.approx(-3.5218, abs=1e-4)
    assert db_at(pair, 2, 2, 36.5e9) == pytest.approx(-9.5424, abs=1e-4)
    np.testing.assert_allclose(pair.z0, 50)


def test_series_resistor_mu_is_one(simulate):
    folder = simulate("series_resistor.cir")
    pair = read_touchstone(folder / "series_resistor.s2p")
    np.testing.assert_allclose(mu(pair), 1, atol=1e-6)
    assert mu_min(pair, 10e9, 50e9) == pytest.approx(1, abs=1e-6)


def test_attenuator(simulate):
    folder = simulate("attenuator_6db.cir")
    pair = read_touchstone(folder / "attenuator_6db.s2p")
    np.testing.assert_allclose(np.abs(pair.s[:, 0, 0]), 0, atol=1e-6)
    np.testing.assert_allclose(np.abs(pair.s[:, 1, 1]), 0, atol=1e-6)
    np.testing.assert_allclose(pair.s[:, 1, 0], 0.5, atol=1e-7)
    assert db_at(pair, 2, 1, 24.5e9) == pytest.approx(-6.0206, abs=1e-4)
    assert db_at(pair, 1, 1, 24.5e9) < -200


def test_attenuator_mu_closed_form(simulate):
    # A matched pad with S21 = S12 = a has mu = 1/a^2
    folder = simulate("attenuator_6db.cir")
    pair = read_touchstone(folder / "attenuator_6db.s2p")
    np.testing.assert_allclose(mu(pair), 4, rtol=1e-6)
    assert mu_min(pair, 20e9, 40e9) == pytest.approx(4, rel=1e-6)


def test_unilateral_port_order(simulate):
    folder = simulate("unilateral.cir")
    pair = read_touchstone(folder / "unilateral.s2p")
    np.testing.assert_allclose(pair.s[:, 1, 0], -5)
    np.testing.assert_array_equal(pair.s[:, 0, 1], 0)
    assert db_at(pair, 2, 1, 30e9) == pytest.approx(13.9794, abs=1e-4)
    with pytest.raises(DataError, match="exactly zero"):
        db_at(pair, 1, 2, 30e9)

    # Agree with the scikit-rf reader on the same file
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        reference = skrf.Network(str(folder / "unilateral.s2p"))
    np.testing.assert_array_equal(pair.s, reference.s)
    np.testing.assert_array_equal(pair.f, reference.f)


# Interpolation

def test_db_at_interpolates_complex():
    # Halfway from 1 to j is 0.5 + 0.5j, so -3.01 dB rather than 0 dB
    pair = network([10e9, 20e9], constant(0, 2), np.array([1, 1j]), constant(0.1, 2), constant(0, 2))
    assert db_at(pair, 2, 1, 15e9) == pytest.approx(20 * np.log10(np.sqrt(0.5)), abs=1e-9)
    assert db_at(pair, 2, 1, 12.5e9) == pytest.approx(20 * np.log10(abs(0.75 + 0.25j)), abs=1e-9)


def test_db_at_sweep_edges():
    pair = network([10e9, 20e9, 30e9], constant(0, 3), np.array([2, 4, 8]), constant(0.1, 3), constant(0, 3))
    assert db_at(pair, 2, 1, 10e9) == pytest.approx(20 * np.log10(2))
    assert db_at(pair, 2, 1, 30e9) == pytest.approx(20 * np.log10(8))
    assert db_at(pair, 2, 1, 25e9) == pytest.approx(20 * np.log10(6))
    assert db_at(pair, 1, 2, 25e9) == pytest.approx(-20)
    for outside in (9.99e9, 30.01e9):
        with pytest.raises(DataError, match="outside"):
            db_at(pair, 2, 1, outside)


@pytest.mark.parametrize("m, n", [(0, 1), (3, 1), (2, 3)])
def test_db_at_bad_index(m, n):
    pair = network([10e9, 20e9], constant(0, 2), constant(1, 2), constant(1, 2), constant(0, 2))
    with pytest.raises(DataError):
        db_at(pair, m, n, 15e9)


def test_db_at_nan_frequency():
    pair = network([10e9, 20e9], constant(0, 2), constant(1, 2), constant(1, 2), constant(0, 2))
    with pytest.raises(DataError):
        db_at(pair, 2, 1, float("nan"))


# Stability factor

def mismatched_pad(frequency, s11):
    return network(frequency, s11, constant(0.5, len(s11)), constant(0.5, len(s11)), constant(0, len(s11)))


def test_mu_of_mismatched_pad():
    # With S22 = 0, mu = (1 - |S11|^2) / (|Delta*S11| + |S12*S21|)
    pair = mismatched_pad([10e9], np.array([0.5]))
    assert mu(pair)[0] == pytest.approx((1 - 0.25) / (0.25 * 0.5 + 0.25))


def test_mu_of_unilateral_network():
    # With S12 = 0, mu = 1/|S22| whatever S11 is
    s11 = np.array([0.5j, 0.3 - 0.4j, -0.6])
    s22 = np.array([0.5, 0.8j, -0.25 + 0.25j])
    pair = network([10e9, 20e9, 30e9], s11, constant(3, 3), constant(0, 3), s22)
    np.testing.assert_allclose(mu(pair), 1 / np.abs(s22))


def test_mu_min_both_orders():
    frequency = [10e9, 20e9, 30e9, 40e9]
    rising = mismatched_pad(frequency, np.array([0.0, 0.2, 0.4, 0.6]))
    falling = mismatched_pad(frequency, np.array([0.6, 0.4, 0.2, 0.0]))
    expected = mu(mismatched_pad([10e9], np.array([0.6])))[0]
    assert mu_min(rising, 10e9, 40e9) == pytest.approx(expected)
    assert mu_min(falling, 10e9, 40e9) == pytest.approx(expected)
    assert mu_min(rising, 10e9, 30e9) == pytest.approx(mu(mismatched_pad([10e9], np.array([0.4])))[0])
    assert mu_min(falling, 20e9, 40e9) == pytest.approx(mu(mismatched_pad([10e9], np.array([0.4])))[0])


def test_mu_min_inclusive_range():
    pair = mismatched_pad([10e9, 20e9, 30e9], np.array([0.6, 0.0, 0.6]))
    assert mu_min(pair, 20e9, 20e9) == pytest.approx(4)


def test_mu_min_bad_ranges():
    pair = mismatched_pad([10e9, 20e9, 30e9], np.array([0.6, 0.0, 0.6]))
    with pytest.raises(DataError, match="no sweep point"):
        mu_min(pair, 21e9, 29e9)
    with pytest.raises(DataError, match="outside"):
        mu_min(pair, 5e9, 30e9)
    with pytest.raises(DataError, match="outside"):
        mu_min(pair, 10e9, 31e9)
    with pytest.raises(DataError, match="above"):
        mu_min(pair, 30e9, 10e9)


def test_mu_undefined_raises():
    pair = network([10e9], constant(0, 1), constant(0, 1), constant(0, 1), constant(0, 1))
    with pytest.raises(DataError, match="undefined"):
        mu(pair)


# Bad files

GOOD_HEADER = "!2-port S-parameter file\n# Hz S RI R 50\n"
GOOD_ROW = " 1.0e+10 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n"


def test_complex_values_read(tmp_path):
    path = tmp_path / "complex.s2p"
    path.write_text("# Hz S RI R 50\n 1e10 0.1 -0.2 0.3 0.4 -0.05 0.06 0.7 -0.8\n")
    pair = read_touchstone(path)
    np.testing.assert_allclose(pair.s[0], [[0.1 - 0.2j, -0.05 + 0.06j], [0.3 + 0.4j, 0.7 - 0.8j]])


def test_other_formats_read(tmp_path):
    path = tmp_path / "ma.s2p"
    path.write_text("# GHz S MA R 50\n10 0.5 90 2 180 0.1 0 0.2 -90\n")
    pair = read_touchstone(path)
    assert pair.f[0] == 10e9
    np.testing.assert_allclose(pair.s[0], [[0.5j, 0.1], [-2, -0.2j]], atol=1e-12)
    path.write_text("# MHz S DB R 50\n10000 -6.0206 0 20 0 -40 0 -20 0\n")
    np.testing.assert_allclose(abs(read_touchstone(path).s[0]), [[0.5, 0.01], [10, 0.1]], rtol=1e-5)


@pytest.mark.parametrize(
    "name, text, message",
    [
        ("empty.s2p", "", "no option line"),
        ("header.s2p", GOOD_HEADER, "holds no data"),
        ("short.s2p", GOOD_HEADER + GOOD_ROW + " 2.0e+10 0.1 0.0 0.5\n", "4 values"),
        ("text.s2p", GOOD_HEADER + GOOD_ROW.replace("0.5", "garbage", 1), "cannot parse"),
        ("nan.s2p", GOOD_HEADER + GOOD_ROW.replace("0.5", "nan", 1), "not finite"),
        ("one_port.s2p", GOOD_HEADER + " 1.0e+10 0.1 0.0\n", "3 values"),
        ("four_port.s4p", GOOD_HEADER + GOOD_ROW, "4-port"),
        ("impedance.s2p", "# Hz Z RI R 50\n" + GOOD_ROW, "Z-parameters"),
        ("unsorted.s2p", GOOD_HEADER + GOOD_ROW + GOOD_ROW, "not strictly increasing"),
        ("late.s2p", GOOD_ROW + GOOD_HEADER, "option line after data"),
        ("options.s2p", "# Hz S RI R 50 nokit\n" + GOOD_ROW, "unknown option"),
    ],
)
def test_bad_touchstone_raises(tmp_path, name, text, message):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        read_touchstone(path)


def test_missing_touchstone_raises(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        read_touchstone(tmp_path / "nokit.s2p")


def test_functions_refuse_other_networks():
    one_port = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=np.zeros((1, 1, 1)), z0=50)
    for call in (lambda: mu(one_port), lambda: db_at(one_port, 1, 1, 1e9), lambda: mu_min(one_port, 1e9, 1e9)):
        with pytest.raises(DataError, match="ports"):
            call()
    with pytest.raises(DataError, match="Network"):
        mu("nokit.s2p")
