"""Twotone bench at a given code"""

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


@pytest.mark.parametrize("text, code", [("0", 0), ("7.0", 7), ("15", 15)])
def test_given_code_is_used_without_trim(decks, monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    monkeypatch.setattr(amp, "ac_sweep_rows", lambda: pytest.fail("the trim sweep ran"))
    with pytest.raises(Stop):
        twotone.body()
    assert amp.set_code(code) in decks[0]
    assert f"supply_ma_code{code} " in decks[0]
    assert ".nodeset v(xdut.xinput.x1.t)=2" in decks[0]
    assert "X2 d g vcc vcc sg13_hv_pmos w=10u l=2u m=2" in (amp.work_dir() / "cells_merged.spice").read_text()


@pytest.mark.parametrize("garbled", ["", "abc", "7.5", "-1", "16", "nan", "inf"])
def test_garbled_code_fails(decks, monkeypatch, garbled):
    monkeypatch.setenv("SIGNOFF_CODE", garbled)
    with pytest.raises(MeasureError, match="SIGNOFF_CODE"):
        twotone.body()
    assert decks == []


def test_without_code_the_bench_trims(decks, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    monkeypatch.setattr(amp, "ac_sweep_rows", lambda: [{"code": 3}])
    monkeypatch.setattr(amp, "pick", lambda rows: rows[0]["code"])
    with pytest.raises(Stop):
        twotone.body()
    assert amp.set_code(3) in decks[0]
