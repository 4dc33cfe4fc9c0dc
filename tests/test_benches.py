"""Shared bench code of the command benches."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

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


def test_bias_of_every_code_is_checked(cases):
    # Echo lines of the rf bench at tt on the extracted layout
    log = (cases / "bias_tt.log").read_text()
    assert amp.bias_currents(log)[6] == pytest.approx(20.3467, abs=1e-3)


@pytest.mark.parametrize("code", [3, 9, 15])
def test_missing_dac_current_fails_naming_the_code(cases, code):
    # Give one code the stage-2 current of code 0, as a DAC left off would
    log = (cases / "bias_tt.log").read_text()
    dead = re.search(r"^stage2_ma_code0 = (\S+)$", log, re.M).group(1)
    log = re.sub(rf"^stage2_ma_code{code} = \S+$", f"stage2_ma_code{code} = {dead}", log, flags=re.M)
    with pytest.raises(MeasureError, match=f"code {code}:"):
        amp.bias_currents(log)


def test_bias_needs_every_quantity(cases):
    log = (cases / "bias_tt.log").read_text()
    with pytest.raises(MeasureError, match="core_ua found for codes"):
        amp.bias_currents(re.sub(r"^core_ua_code4 = \S+\n", "", log, flags=re.M))


def test_thermal_nodes_of_the_blocks():
    netlist = "\n".join([
        ".subckt lna_input rf_in lb_a b1 e1 x vl b2 cb1 ibias vcc gnd",
        "X7 casc1 b1 e1 gnd npn13g2 nx=1",
        "X8 casc1 b1 e1 gnd npn13g2 nx=1",
        ".ends",
        ".subckt lna_buffer z rf_out ibias vcc gnd",
        "X2 c5 b5 e5 gnd npn13G2 Nx=1",
        "X3 a b gnd rppd w=1e-6 l=2e-6",
        ".ends",
    ])
    assert amp.thermal_nodes(netlist) == {"xdut.xinput.x7.t": 2.0, "xdut.xinput.x8.t": 2.0,
                                          "xdut.xbuffer.x2.t": 12.0}
    with pytest.raises(MeasureError, match="no npn13G2"):
        amp.thermal_nodes(".subckt lna_input a b\nR1 a b 1k\n.ends")


def test_nodesets_follow_the_supply(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_second x fb e3 z vz b4 cb2 ibias vcc gnd\nX1 y b3 e3 gnd npn13g2 nx=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = {}
    for supply in ("1.4", "1.6"):
        monkeypatch.setenv("SIGNOFF_VDD", supply)
        lines[supply] = amp.nodesets().splitlines()
    assert ".nodeset v(xdut.vl)=1.02" in lines["1.4"] and ".nodeset v(xdut.vl)=1.22" in lines["1.6"]
    assert ".nodeset v(xdut.mirror2)=0.78" in lines["1.4"] and ".nodeset v(xdut.mirror2)=0.78" in lines["1.6"]
    assert ".nodeset v(xdut.xsecond.x1.t)=1.5" in lines["1.4"]


def test_bias_start_reads_both_kinds_of_value(tmp_path):
    path = tmp_path / "start.spice"
    path.write_text("* Starting values\n\n.nodeset v(xdut.b1)=0.8 v(xdut.vl)={vdd-0.38}\n"
                    ".nodeset v(xdut.b4)={vdd} v(xdut.e1)=0\n")
    print("two values above ground and two below the supply")
    assert amp.bias_start(path) == ({"b1": 0.8, "e1": 0.0}, {"vl": 0.38, "b4": 0.0})


@pytest.mark.parametrize("line", [".nodeset v(xdut.b1)=0.8 v(xdut.vl)={vdd+0.38}", ".nodeset v(xdut.b1)=high",
                                  ".nodeset", ".ic v(xdut.b1)=0.8", ".nodeset v(b1)=0.8"])
def test_bias_start_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "start.spice"
    path.write_text(f".nodeset v(xdut.vl)={{vdd-0.38}} v(xdut.e1)=0\n{line}\n")
    with pytest.raises(MeasureError, match="start.spice:2"):
        amp.bias_start(path)


def test_bias_start_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        amp.bias_start(tmp_path / "missing.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no bias starting values"):
        amp.bias_start(tmp_path / "empty.spice")


def test_startup_deck_includes_the_shared_starting_values():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    assert ".include benches/bias_start.spice" in deck
    assert "v(xdut.vl)" not in deck


def test_calibration_resistor_matches_rcore():
    # The core current is read across RCORE, scaled by a resistor of the same size
    schematic = (ROOT / "cells" / "lna_reference.sch").read_text()
    size = re.search(r"name=RCORE\b.*?w=(\S+).*?l=(\S+)", schematic, re.S)
    assert size, "RCORE not found in the reference schematic"
    assert f"w={size.group(1)} l={size.group(2)}" in amp.CALIBRATION


def test_merged_netlist_is_written_once_for_decks_side_by_side(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_dac a vcc\n" + "".join(f"X{index} a g vcc vcc sg13_hv_pmos w=5u l=2u\n"
                                                        for index in range(40)) + ".ends\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with ThreadPoolExecutor(max_workers=4) as pool:
        paths = list(pool.map(lambda _: amp.merged_netlist(), range(8)))
    assert len(set(paths)) == 1
    assert "X0 a g vcc vcc sg13_hv_pmos w=5u l=2u m=40" in paths[0].read_text()


def test_mismatch_keeps_the_fingers(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_dac a vcc\nX1 a g vcc vcc sg13_hv_pmos w=5u l=2u\n.ends\n")
    (tmp_path / "header.spice").write_text(".lib cornerMOShv.lib mos_tt_mismatch\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert amp.merged_netlist() == netlist


def test_tilt_runs_are_checked_at_their_depth_code(cases):
    # Echo lines of the rf bench's tilt step at tt, every tilt code at depth code 8
    log = (cases / "bias_tilt_tt.log").read_text()
    assert amp.bias_currents(log, amp.TILT_CODES, "tilt", 8)[5] == pytest.approx(20.8166, abs=1e-3)
    with pytest.raises(MeasureError, match="tilt 0:"):
        amp.bias_currents(log, amp.TILT_CODES, "tilt", 0)


@pytest.mark.parametrize("tilt", [0, 4, 7])
def test_dead_dac_in_a_tilt_run_fails_naming_it(cases, tilt):
    log = (cases / "bias_tilt_tt.log").read_text()
    log = re.sub(rf"^stage2_ma_tilt{tilt} = \S+$", f"stage2_ma_tilt{tilt} = 2.32", log, flags=re.M)
    with pytest.raises(MeasureError, match=f"tilt {tilt}:"):
        amp.bias_currents(log, amp.TILT_CODES, "tilt", 8)


def test_end_pairs_are_checked_at_their_own_depth_codes(cases):
    # Depth codes 0 and 15 at tilt codes 0 and 7, as the rf bench runs them
    log = (cases / "bias_pairs_tt.log").read_text()
    depths = {0: 0, 1: 15, 2: 0, 3: 15}
    assert amp.bias_currents(log, range(4), "pair", depths)[1] == pytest.approx(22.4574, abs=1e-3)
    with pytest.raises(MeasureError, match="pair 0:"):
        amp.bias_currents(log, range(4), "pair", {0: 15, 1: 0, 2: 15, 3: 0})


def test_tilt_levels_and_alter_lines(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.4")
    assert amp.trim_levels(5, 3) == [1.4, 0.0, 1.4]
    assert amp.set_tilt(6).splitlines() == ["alter vttrim0 dc = 0.0", "alter vttrim1 dc = 1.4", "alter vttrim2 dc = 1.4"]
    assert amp.set_pair(1, 8).splitlines()[0] == "alter vttrim0 dc = 1.4"
    assert amp.set_pair(1, 8).splitlines()[-1] == "alter vtrim3 dc = 1.4"
