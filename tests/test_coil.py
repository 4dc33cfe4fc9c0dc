"""Lumped coil model."""

import numpy as np
import pytest

from conftest import ROOT
from measure import spice

SIZES = [20e-12, 98e-12, 270e-12]


def coil_deck(inductance):
    """Two-port of one coil with both ports at 50 ohm, Y12 and Y11 written out."""
    return f"""* coil two-port
.include {ROOT}/spice/coil.spice
vport1 a 0 dc 0 ac 1 portnum 1 z0 50
vport2 b 0 dc 0 ac 0 portnum 2 z0 50
xcoil a b 0 coil l={inductance}
.control
set wr_singlescale
sp lin 5 10g 50g
let delta = (1 + S_1_1) * (1 + S_2_2) - S_1_2 * S_2_1
let y12 = -2 * S_1_2 / delta / 50
let y11 = ((1 - S_1_1) * (1 + S_2_2) + S_1_2 * S_2_1) / delta / 50
wrdata coil.txt y12 y11
.endc
.end
"""


def simulate_coil(tmp_path, monkeypatch, inductance):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "coil.sp").write_text(coil_deck(inductance))
    spice.run("coil.sp", "coil.log", cwd=tmp_path)
    data = spice.read_wrdata(tmp_path / "coil.txt", columns=5)
    frequency = data[:, 0]
    y12 = data[:, 1] + 1j * data[:, 2]
    y11 = data[:, 3] + 1j * data[:, 4]
    return frequency, y12, y11


@pytest.mark.parametrize("inductance", SIZES)
def test_series_branch_q_and_inductance_at_30ghz(tmp_path, monkeypatch, inductance):
    frequency, y12, _ = simulate_coil(tmp_path, monkeypatch, inductance)
    series = -1 / y12
    at = np.flatnonzero(np.isclose(frequency, 30e9))[0]
    q = series.imag[at] / series.real[at]
    henry = series.imag[at] / (2 * np.pi * frequency[at])
    print(f"{inductance * 1e12:.0f} pH: Q {q:.3f}, L {henry * 1e12:.2f} pH at 30 GHz")
    assert q == pytest.approx(12, abs=0.2)
    assert henry == pytest.approx(inductance, rel=0.01)


def test_series_resistance_rises_with_frequency(tmp_path, monkeypatch):
    frequency, y12, _ = simulate_coil(tmp_path, monkeypatch, 98e-12)
    resistance = (-1 / y12).real
    assert np.all(np.diff(resistance) > 0)
    assert resistance[0] > 2e9 * 98e-12


def test_end_capacitance_to_ground(tmp_path, monkeypatch):
    frequency, y12, y11 = simulate_coil(tmp_path, monkeypatch, 270e-12)
    shunt = (y11 + y12).imag / (2 * np.pi * frequency)
    expected = 2e-15 + 15e-6 * 270e-12
    np.testing.assert_allclose(shunt, expected, rtol=1e-3)
