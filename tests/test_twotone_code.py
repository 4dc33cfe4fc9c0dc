"""Twotone bench at given codes"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import amp  # noqa: E402
import twotone  # noqa: E402
from measure import MeasureError  # noqa: E402


class Stop(Exception):
    pass


@pytest.fixture
def decks(monkeypatch, tmp_path):
    """Deck texts that the bench hands to ngspice, stopped before the first run."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(".subckt lna_input rf_in lb_a b1 e1 x vl b2 cb1 ibias vcc gnd\n"
                                          "X1 casc1 b1 e1 gnd npn13g2 nx=1\n"
                                          "X2 d g vcc vcc sg13_hv_pmos w=10u l=2u\n"
                                          "X3 d g vcc vcc sg13_hv_pmos w=10u l=2u\n.ends\n")
    written = []

    def simulate(name, text):
        written.append(text)
        raise Stop

    monkeypatch.setattr(amp, "simulate", simulate)
    return written


@pytest.mark.parametrize("text, code, tilt_text, tilt", [("0", 0, "7", 7), ("7.0", 7, "0.0", 0), ("15", 15, "3", 3)])
def test_given_codes_are_used_without_trim(decks, monkeypatch, text, code, tilt_text, tilt):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    monkeypatch.setenv("SIGNOFF_TILT", tilt_text)
    monkeypatch.setattr(amp, "tilt_sweep", lambda: pytest.fail("the tilt sweep ran"))
    monkeypatch.setattr(amp, "ac_sweep", lambda tilt: pytest.fail("the depth sweep ran"))
    with pytest.raises(Stop):
        twotone.body()
    assert amp.set_pair(tilt, code) in decks[0]
    assert f"supply_ma_code{code} " in decks[0]
    assert ".nodeset v(xdut.xinput.x1.t)=2" in decks[0]
    assert "X2 d g vcc vcc sg13_hv_pmos w=10u l=2u m=2" in (amp.work_dir() / "cells_merged.spice").read_text()


@pytest.mark.parametrize("garbled", ["", "abc", "7.5", "-1", "16", "nan", "inf"])
def test_garbled_code_fails(decks, monkeypatch, garbled):
    monkeypatch.setenv("SIGNOFF_CODE", garbled)
    monkeypatch.setenv("SIGNOFF_TILT", "3")
    with pytest.raises(MeasureError, match="SIGNOFF_CODE"):
        twotone.body()
    assert decks == []


@pytest.mark.parametrize("garbled", ["", "x", "2.5", "-1", "8", "nan"])
def test_garbled_tilt_fails(decks, monkeypatch, garbled):
    monkeypatch.setenv("SIGNOFF_CODE", "5")
    monkeypatch.setenv("SIGNOFF_TILT", garbled)
    with pytest.raises(MeasureError, match="SIGNOFF_TILT"):
        twotone.body()
    assert decks == []


def test_without_codes_the_bench_trims_in_two_steps(decks, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    monkeypatch.delenv("SIGNOFF_TILT", raising=False)
    steps = []
    monkeypatch.setattr(amp, "tilt_sweep", lambda: steps.append("tilt") or [{"code": 5}])
    monkeypatch.setattr(amp, "pick_tilt", lambda rows: rows[0]["code"])
    monkeypatch.setattr(amp, "ac_sweep", lambda tilt: steps.append(f"depth at {tilt}") or ([{"code": 3}], ""))
    monkeypatch.setattr(amp, "pick", lambda rows: rows[0]["code"])
    with pytest.raises(Stop):
        twotone.body()
    assert steps == ["tilt", "depth at 5"]
    assert amp.set_pair(5, 3) in decks[0]
