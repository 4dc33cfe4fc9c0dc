"""Real-number model and its fit"""

import importlib.util
import math
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import DataError, MeasureError, model

VT_27C = 0.025864925786
CODES = np.arange(16)
FIT = list(model.FIT_CODES)

# A corner whose gains the fit must find again; the branch resonates at 29.2 GHz
KNOWN = {
    "temp_c": 27.0, "i0": 2.3e-3, "i_step": 2.2e-4,
    "transimpedance_low": 170.0, "branch_re_low": 0.035, "branch_im_low": 0.02, "degeneration_low": 5.0,
    "transimpedance_high": 200.0, "branch_re_high": 0.016, "branch_im_high": 0.012, "degeneration_high": 8.0,
    "transimpedance_stop": 15.0, "degeneration_stop": 2.8, "transimpedance_block": 19.0, "degeneration_block": 1.5,
    "notch_resistance": 8.9, "notch_inductance": 6.5e-10, "notch_capacitance": 4.5704e-14,
    "noise_first_low": 0.6, "noise_second_low": 4000.0, "noise_first_high": 0.6, "noise_second_high": 4000.0,
}


def known_gains_db():
    return model.predict_db(CODES, KNOWN)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "benches"))
    spec.loader.exec_module(bench)
    return bench


def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27) == pytest.approx(VT_27C, rel=1e-9)


def test_band_gain_from_the_residual_at_y():
    # gm3 = 0.2 S against k*y = 0.1 S leaves 0.1 S, times 100 ohm
    current = 0.2 * VT_27C
    assert model.band_gain(current, VT_27C, 100.0, 0.1, 0.0, 0.0) == pytest.approx(10.0, rel=1e-9)

    # A branch feeding the other way adds to gm3
    assert model.band_gain(current, VT_27C, 100.0, -0.1, 0.0, 0.0) == pytest.approx(30.0, rel=1e-9)

    # 5 ohm halves a 0.2 S transconductance
    assert model.band_gain(current, VT_27C, 100.0, 0.0, 0.0, 5.0) == pytest.approx(10.0, rel=1e-9)


def test_notch_admittance_at_resonance_and_above():
    # 0.5 nH and 57.8 fF leave +2.5 ohm at 30 GHz, so 1/(2.5 + 2.5j) = 0.2 - 0.2j S
    inductance, capacitance = 0.5e-9, 5.782335869504754e-14
    assert model.notch_admittance(30e9, 2.5, inductance, capacitance) == pytest.approx(0.2 - 0.2j, rel=1e-9)
    assert model.resonance_hz(inductance, capacitance) == pytest.approx(29.599438e9, rel=1e-7)

    # Resistive at resonance, capacitive below it
    resonance = model.resonance_hz(inductance, capacitance)
    assert model.notch_admittance(resonance, 2.5, inductance, capacitance) == pytest.approx(0.4, rel=1e-9)
    assert model.notch_admittance(29e9, 2.5, inductance, capacitance).imag > 0


def test_stop_gains_share_one_branch():
    parameters = {"transimpedance_stop": 10.0, "degeneration_stop": 0.0, "transimpedance_block": 20.0,
                  "degeneration_block": 0.0, "notch_resistance": 2.5, "notch_inductance": 0.5e-9,
                  "notch_capacitance": 5.782335869504754e-14}

    # gm3 0.3 S: 10 ohm x (0.4 - 0.3) S at the bottom, 20 ohm x |0.3 - 0.2 + 0.2j| S at 30 GHz
    gains = model.stop_gains(0.3 * VT_27C, VT_27C, parameters)
    assert gains["stop"] == pytest.approx(1.0, rel=1e-9)
    assert gains["block"] == pytest.approx(20 * math.hypot(0.1, 0.2), rel=1e-9)


def test_fit_finds_the_known_corner():
    print("fitting a corner of known parameters")
    current = model.stage2_current(CODES, KNOWN["i0"], KNOWN["i_step"])
    truth = known_gains_db()
    gains = {band: truth[band][FIT] for band in truth}
    noise = {band: 10 * np.log10(model.noise_factor(current[FIT], 10 ** (gains[band] / 20), 0.6, 4000.0))
             for band in model.PASSBANDS}
    resonance = model.resonance_hz(KNOWN["notch_inductance"], KNOWN["notch_capacitance"])
    parameters, residuals = model.fit(27, FIT, current[FIT], gains, noise, resonance)

    assert list(parameters) == list(model.PARAMETER_NAMES)
    assert parameters["i0"] == pytest.approx(KNOWN["i0"], rel=1e-9)
    assert parameters["i_step"] == pytest.approx(KNOWN["i_step"], rel=1e-9)
    for name in ("notch_resistance", "notch_inductance", "notch_capacitance", "transimpedance_stop",
                 "transimpedance_block", "transimpedance_low", "branch_re_low", "transimpedance_high"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=0.02), name
    for band in ("low", "high", "block"):
        assert residuals[band] < 0.01

    # Codes left out of the fit follow too
    predicted = model.predict_db(CODES, parameters)
    for band in ("low", "high", "block"):
        assert np.max(np.abs(predicted[band] - truth[band])) < 0.05
    for band in model.PASSBANDS:
        assert parameters[f"noise_first_{band}"] == pytest.approx(0.6, rel=1e-6)
        assert parameters[f"noise_second_{band}"] == pytest.approx(4000.0, rel=1e-6)


def test_fit_uses_more_codes_than_a_band_has_parameters():
    assert len(model.FIT_CODES) > len(model.BAND_KEYS)
    assert model.left_out(model.FIT_CODES) == [code for code in range(16) if code not in model.FIT_CODES]
    assert model.left_out([0, 3, 6, 9, 12, 15]) == [1, 2, 4, 5, 7, 8, 10, 11, 13, 14]
    with pytest.raises(DataError):
        model.left_out([0, 5, 10, 15])


def test_fit_current_gives_fixed_part_and_step():
    result = model.fit_current([0, 3, 6, 9, 12], [2.4e-3, 3.0e-3, 3.6e-3, 4.2e-3, 4.8e-3])
    assert result["i0"] == pytest.approx(2.4e-3, rel=1e-9)
    assert result["i_step"] == pytest.approx(2.0e-4, rel=1e-9)


@pytest.mark.parametrize("codes, currents", [
    ([0, 5, 10, 15], [2.4e-3, 3.4e-3, 4.4e-3, 5.4e-3]),
    ([0, 3, 6, 9, 12], [2.4e-3, 3.0e-3, -3.6e-3, 4.2e-3, 4.8e-3]),
    ([0, 3, 3, 9, 12], [2.4e-3, 3.0e-3, 3.6e-3, 4.2e-3, 4.8e-3]),
    ([0, 3, 6, 9, 12], [2.4e-3, float("nan"), 3.6e-3, 4.2e-3, 4.8e-3]),
    ([0, 3, 6, 9, 12], ["2.4m", 3.0e-3, 3.6e-3, 4.2e-3, 4.8e-3]),
    ([0, 3, 6.5, 9, 12], [2.4e-3, 3.0e-3, 3.6e-3, 4.2e-3, 4.8e-3]),
])
def test_fit_current_refuses_garbled_input(codes, currents):
    with pytest.raises(DataError):
        model.fit_current(codes, currents)


def test_fit_refuses_a_missing_band_or_a_bad_gain():
    current = model.stage2_current(np.array(FIT), KNOWN["i0"], KNOWN["i_step"])
    gains = {band: values[FIT] for band, values in known_gains_db().items()}
    noise = {band: [2.5] * len(FIT) for band in model.PASSBANDS}
    bad = list(gains["high"])
    bad[2] = float("inf")
    with pytest.raises(DataError):
        model.fit(27, FIT, current, {band: gains[band] for band in ("low", "stop", "high")}, noise, 29.2e9)
    with pytest.raises(DataError):
        model.fit(27, FIT, current, {**gains, "high": bad}, noise, 29.2e9)
    with pytest.raises(DataError):
        model.fit(27, FIT, current, gains, {"low": [2.5, 2.5, 2.5]}, 29.2e9)
    with pytest.raises(DataError):
        model.fit(27, FIT, current, gains, noise, 30e9)


def test_stop_fits_refuse_garbled_input():
    current = model.stage2_current(np.array(FIT), KNOWN["i0"], KNOWN["i_step"])
    gains = model.predict_db(np.array(FIT), KNOWN)
    bad = gains["stop"].copy()
    bad[3] = float("nan")
    with pytest.raises(DataError):
        model.fit_bottom(current, bad, VT_27C)
    with pytest.raises(DataError):
        model.fit_bottom(current[:4], gains["stop"][:4], VT_27C)
    with pytest.raises(DataError):
        model.fit_block(current, gains["block"], VT_27C, -8.9)
    with pytest.raises(DataError):
        model.fit_block(current, gains["block"][:-1], VT_27C, 8.9)


def test_split_reactance_gives_l_and_c_on_either_side():
    # 2.5 ohm at 30 GHz from a resonance at 29.6 GHz, and the same reactance below it
    inductance, capacitance = model.split_reactance(2.5, 29.599438483461395e9)
    assert inductance == pytest.approx(0.5e-9, rel=1e-6)
    assert capacitance == pytest.approx(5.782335869504754e-14, rel=1e-6)
    inductance, capacitance = model.split_reactance(2.5, 30.4e9)
    assert 2 * math.pi * 30e9 * inductance - 1 / (2 * math.pi * 30e9 * capacitance) == pytest.approx(-2.5, rel=1e-6)
    with pytest.raises(DataError):
        model.split_reactance(2.5, 30e9)
    with pytest.raises(DataError):
        model.split_reactance(float("nan"), 29.6e9)


@pytest.mark.parametrize("null_hz", [29.93e9, 29.87e9])
def test_notch_frequency_between_sweep_points(null_hz):
    # |S21| falls linearly to zero at the null, whichever side of the nearest point it lies
    frequency = np.linspace(24e9, 37e9, 131)
    s21_db = 20 * np.log10(np.abs(frequency - null_hz) / 1e9 + 1e-6)
    assert model.notch_frequency(frequency, s21_db, 24.5e9, 36.5e9) == pytest.approx(null_hz, abs=1e6)


def test_notch_frequency_refuses_a_bad_sweep():
    frequency = np.linspace(24e9, 37e9, 131)
    with pytest.raises(DataError):
        model.notch_frequency(frequency, -frequency / 1e9, 24.5e9, 36.5e9)
    with pytest.raises(DataError):
        model.notch_frequency(frequency[:-1], np.zeros(131), 24.5e9, 36.5e9)
    s21_db = np.abs(frequency - 30e9) / 1e9
    s21_db[40] = float("nan")
    with pytest.raises(DataError):
        model.notch_frequency(frequency, s21_db, 24.5e9, 36.5e9)


def test_blocker_misses_near_and_deep():
    # Below 30 dB: the distance, either sign; above: 32 dB less the model, never below 0
    transistor = [20.0, 20.0, 35.0, 35.0, 35.0, 29.9]
    model_db = [21.5, 18.8, 31.0, 29.0, 40.0, 31.5]
    assert model.blocker_misses(model_db, transistor) == pytest.approx([1.5, 1.2, 1.0, 3.0, 0.0, 1.6])

    # 30 dB from the model lands on the bound
    assert model.blocker_misses([30.0], [45.0]) == pytest.approx([2.0])


def test_worst_blocker_miss_in_either_order():
    transistor = [20.0, 25.0, 35.0]
    assert model.worst_blocker_miss([0, 1, 2], [23.0, 25.5, 33.0], transistor) == (pytest.approx(3.0), 0)
    assert model.worst_blocker_miss([0, 1, 2], [20.5, 25.5, 28.0], transistor) == (pytest.approx(4.0), 2)
    assert model.worst_blocker_miss([7, 8, 9], [20.5, 22.5, 33.0], transistor) == (pytest.approx(2.5), 8)


def test_blocker_misses_refuse_garbled_input():
    with pytest.raises(DataError):
        model.blocker_misses([20.0, 21.0], [20.0])
    with pytest.raises(DataError):
        model.blocker_misses([20.0, float("nan")], [20.0, 21.0])
    with pytest.raises(DataError):
        model.worst_blocker_miss([0, 1, 2], [20.0, 21.0], [20.0, 21.0])


def test_parameter_file_round_trip_and_refusals(tmp_path, cases):
    title, values = model.read_parameters(cases / "model_known.params")
    assert title.startswith("Divnotch model parameters")
    assert values["notch_resistance"] == 2.5 and len(values) == len(model.PARAMETER_NAMES)
    model.write_parameters(tmp_path / "copy.params", values, "copy")
    title, copied = model.read_parameters(tmp_path / "copy.params")
    assert title == "copy" and copied == pytest.approx(values, rel=1e-9)

    lines = (cases / "model_known.params").read_text().splitlines()
    for broken in (lines[:-1], lines + ["i0 1e-3"], lines + ["gain 3"], [line.replace("i0 5", "i0 five")
                                                                        for line in lines], lines[1:]):
        (tmp_path / "bad.params").write_text("\n".join(broken) + "\n")
        with pytest.raises(DataError):
            model.read_parameters(tmp_path / "bad.params")
    with pytest.raises(DataError):
        model.read_parameters(tmp_path / "missing.params")


def test_worst_error_in_either_band_and_either_end():
    transistor = {"low": [10.0, 11.0, 12.0], "high": [20.0, 21.0, 22.0]}

    # Worst in the high band at the last code
    model_db = {"low": [10.2, 11.0, 12.1], "high": [20.0, 21.0, 21.5]}
    assert model.worst_error([0, 1, 2], model_db, transistor) == (pytest.approx(0.5), 2, "high")

    # Worst in the low band at the first code, below the transistor
    model_db = {"low": [9.3, 11.0, 12.1], "high": [20.0, 21.0, 21.5]}
    assert model.worst_error([0, 1, 2], model_db, transistor) == (pytest.approx(0.7), 0, "low")


def test_worst_error_refuses_a_short_or_garbled_band():
    transistor = {"low": [10.0, 11.0], "high": [20.0, 21.0]}
    with pytest.raises(DataError):
        model.worst_error([0, 1], {"low": [10.0], "high": [20.0, 21.0]}, transistor)
    with pytest.raises(DataError):
        model.worst_error([0, 1], {"low": [10.0, float("nan")], "high": [20.0, 21.0]}, transistor)


@pytest.fixture
def icarus(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench = load_bench()

    def run(parameters):
        return bench.run_icarus(parameters, tmp_path / "model_table.txt")

    return run


def test_model_gives_the_known_answer(icarus, cases):
    print("running the model on known parameters")
    table = icarus(cases / "model_known.params")

    # gm3 0.2 S: low 100 ohm x 0.1 S, high 50 ohm x (0.2/1.5 + 0.2) S
    assert table["gain_low_db"][0] == pytest.approx(20.0, abs=1e-4)
    assert table["gain_high_db"][0] == pytest.approx(20 * math.log10(50 * (0.2 / 1.5 + 0.2)), abs=1e-4)

    # Bottom of the notch: 10 ohm x (0.4 - gm3) S, at gm3 0.2 S and 0.3 S (code 8)
    assert table["gain_stop_db"][0] == pytest.approx(20 * math.log10(2.0), abs=1e-4)
    assert table["gain_stop_db"][8] == pytest.approx(0.0, abs=1e-4)
    assert table["notch_db"][0] == pytest.approx(table["gain_low_db"][0] - table["gain_stop_db"][0], abs=1e-6)

    # 30 GHz: 20 ohm x |gm3 - (0.2 - 0.2j)| S
    assert table["gain_block_db"][0] == pytest.approx(20 * math.log10(20 * 0.2), abs=1e-4)
    assert table["gain_block_db"][8] == pytest.approx(20 * math.log10(20 * math.hypot(0.1, 0.2)), abs=1e-4)

    # gm3 0.3 S at code 8 in the low band
    assert table["gain_low_db"][8] == pytest.approx(20 * math.log10(20.0), abs=1e-4)

    # Noise factor 2 in both bands at code 0, so 3.01 dB and the source's own noise
    assert table["nf_low_db"][0] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert table["nf_high_db"][0] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert table["noise_low"][0] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 290 * 50), rel=1e-6)


def test_model_matches_the_python_equations(icarus, cases):
    _, parameters = model.read_parameters(cases / "model_known.params")
    table = icarus(cases / "model_known.params")
    expected = model.predict_db(CODES, parameters)
    for band in ("low", "stop", "block", "high"):
        assert table[f"gain_{band}_db"] == pytest.approx(expected[band], abs=1e-6), band


@pytest.mark.parametrize("change", ["drop", "unknown", "twice", "garbled", "no_inductance"])
def test_model_refuses_a_bad_parameter_file(icarus, cases, tmp_path, change):
    lines = (cases / "model_known.params").read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("notch_capacitance")]
    elif change == "unknown":
        lines.append("branch_phase_low 0.1")
    elif change == "twice":
        lines.append("i_step 3e-4")
    elif change == "garbled":
        lines = [line.replace("i0 5", "i0 five") for line in lines]
    else:
        lines = [line.replace("notch_inductance 0.5e-9", "notch_inductance 0") for line in lines]
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="exited"):
        icarus(path)


def test_model_fails_on_a_non_finite_output(icarus, cases, tmp_path):
    # A zero load makes every gain -inf dB
    text = (cases / "model_known.params").read_text().replace("transimpedance_low 100", "transimpedance_low 0")
    path = tmp_path / "zero.params"
    path.write_text(text)
    with pytest.raises(MeasureError, match="exited"):
        icarus(path)


def test_bench_refuses_a_table_with_other_columns(icarus, tmp_path):
    bench = load_bench()
    path = tmp_path / "table.txt"
    path.write_text("code gain_low_db gain_stop_db gain_high_db\n" + "".join(f"{code} 1 2 3\n" for code in range(16)))
    with pytest.raises(MeasureError, match="columns"):
        bench.read_table(path)
    path.write_text("")
    with pytest.raises(MeasureError, match="no table"):
        bench.read_table(path)


def write_run(folder, corner, title, netlist="configured", schematic=None):
    """A run folder as signoff leaves it, with one corner's fit and, given SCHEMATIC, its cells."""
    fit = folder / "spec" / "model" / corner
    fit.mkdir(parents=True)
    if schematic is not None:
        cells = []
        for block in ("lna_input", "lna_second", "lna_dac", "lna_tilt"):
            cells += [f"* {block}" if block in schematic else f"* {block}, extracted by Magic",
                      f".subckt {block} a b", "r1 a b 1k", ".ends"]
        (fit / "cells.spice").write_text("\n".join(cells) + "\n")
    lines = (ROOT / "tests" / "cases" / "model_known.params").read_text().splitlines()
    (fit / "divnotch_model.params").write_text("\n".join([f"# {title}"] + lines[1:]) + "\n")
    (folder / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nmodel_agreement,{corner},0.01,dB,{netlist}\n")


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def test_collect_parameters_names_run_and_revision(tmp_path):
    print("collecting parameter files from four run folders")
    for corner in CORNERS:
        write_run(tmp_path / corner, corner, f"Divnotch model parameters at {corner}, fitted at revision abc123")
    model.collect_parameters([tmp_path / corner for corner in CORNERS], CORNERS, tmp_path / "params",
                             ROOT / "signoff" / "divnotch.limits.toml")
    for corner in CORNERS:
        title, values = model.read_parameters(tmp_path / "params" / f"{corner}.params")
        assert "revision abc123" in title and str(tmp_path / corner) in title
        assert values["notch_resistance"] == 2.5


@pytest.mark.parametrize("block", ["lna_tilt", "lna_dac"])
def test_collect_parameters_refuses_a_block_from_its_schematic(tmp_path, block):
    print(f"ss_hot marked as a schematic run, with {block} not extracted")
    for corner in CORNERS:
        if corner == "ss_hot":
            write_run(tmp_path / corner, corner, "Divnotch model parameters at revision abc123", "schematic", [block])
        else:
            write_run(tmp_path / corner, corner, "Divnotch model parameters at revision abc123", "configured", [])
    with pytest.raises(DataError, match="ss_hot .* ran on the schematic netlists"):
        model.collect_parameters([tmp_path / corner for corner in CORNERS], CORNERS, tmp_path / "params",
                                 ROOT / "signoff" / "divnotch.limits.toml")
    assert not (tmp_path / "params").exists()


@pytest.mark.parametrize("fault", ["missing", "twice", "revision", "schematic"])
def test_collect_parameters_refuses_an_incomplete_run(tmp_path, fault):
    for corner in CORNERS:
        if fault == "missing" and corner == "ss_hot":
            continue
        title = "Divnotch model parameters" + ("" if fault == "revision" and corner == "tt" else " at revision abc123")
        netlist = "schematic" if fault == "schematic" and corner == "ff_cold" else "configured"
        write_run(tmp_path / corner, corner, title, netlist)
    runs = [tmp_path / corner for corner in CORNERS if (tmp_path / corner).exists()]
    if fault == "twice":
        write_run(tmp_path / "again", "tt", "Divnotch model parameters at revision abc123")
        runs.append(tmp_path / "again")
    with pytest.raises(DataError):
        model.collect_parameters(runs, CORNERS, tmp_path / "params", ROOT / "signoff" / "divnotch.limits.toml")
    assert not (tmp_path / "params").exists()
