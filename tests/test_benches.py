"""Shared bench code of the command benches."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import amp  # noqa: E402
from measure import MeasureError  # noqa: E402


def log_for(currents):
    return "\n".join(f"supply_ma_code{code} = {current}" for code, current in currents.items())


def test_emf_of_a_matched_source():
    # -10 dBm into 50 ohm is 0.1 V peak across the load, so 0.2 V of EMF
    assert amp.emf_peak(-10) == pytest.approx(0.2, rel=1e-9)
    assert amp.emf_peak(-40) == pytest.approx(0.2 / 31.6227766, rel=1e-6)


def test_trim_levels_follow_the_code_bits(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.4")
    assert amp.trim_levels(5) == [1.4, 0.0, 1.4, 0.0]
    assert amp.trim_levels(10) == [0.0, 1.4, 0.0, 1.4]
    assert "alter vtrim3 dc = 1.4" in amp.set_code(8)


def test_trim_levels_need_the_corner_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        amp.trim_levels(1)


def test_supply_currents_read_every_code():
    currents = {code: 17.0 + code / 10 for code in amp.CODES}
    assert amp.supply_currents(log_for(currents)) == pytest.approx(currents)


@pytest.mark.parametrize("dead_code", [0, 15])
def test_unbiased_code_fails_wherever_it_stands(dead_code):
    currents = {code: 18.0 for code in amp.CODES}
    currents[dead_code] = 0.02
    with pytest.raises(MeasureError, match=f"code {dead_code}"):
        amp.supply_currents(log_for(currents))


def test_missing_code_fails():
    currents = {code: 18.0 for code in amp.CODES if code != 7}
    with pytest.raises(MeasureError):
        amp.supply_currents(log_for(currents))


@pytest.mark.parametrize("garbled", ["", "abc", "1.2.3"])
def test_garbled_current_fails(garbled):
    with pytest.raises(MeasureError, match="code 0"):
        amp.supply_currents(f"supply_ma_code0 = {garbled}\n" + log_for({code: 18.0 for code in range(1, 16)}))


def test_figures_refuse_a_non_number():
    with pytest.raises(MeasureError):
        amp.figures({"s21_low_db": float("nan")})
