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

# A corner whose gains the fit must find again
KNOWN = {
    "i0": 2.3e-3, "i_step": 2.2e-4,
    "low": {"transimpedance": 170.0, "branch_re": 0.035, "branch_im": 0.02, "degeneration": 5.0},
    "stop": {"transimpedance": 15.0, "branch_re": 0.105, "branch_im": 0.003, "degeneration": 2.8},
    "high": {"transimpedance": 200.0, "branch_re": 0.016, "branch_im": 0.012, "degeneration": 8.0},
}


def known_gains_db(band):
    current = model.stage2_current(CODES, KNOWN["i0"], KNOWN["i_step"])
    return 20 * np.log10(model.band_gain(current, VT_27C, **KNOWN[band]))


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


def test_fit_finds_the_known_corner():
    print("fitting a corner of known parameters")
    current = model.stage2_current(CODES, KNOWN["i0"], KNOWN["i_step"])
    gains = {band: known_gains_db(band)[FIT] for band in model.BANDS}
    noise = {band: 10 * np.log10(model.noise_factor(current[FIT], 10 ** (gains[band] / 20), 0.6, 4000.0))
             for band in model.PASSBANDS}
    parameters, residuals = model.fit(27, FIT, current[FIT], gains, noise)

    assert parameters["i0"] == pytest.approx(KNOWN["i0"], rel=1e-9)
    assert parameters["i_step"] == pytest.approx(KNOWN["i_step"], rel=1e-9)
    for band in model.BANDS:
        assert residuals[band] < 0.01
        assert parameters[f"branch_re_{band}"] == pytest.approx(KNOWN[band]["branch_re"], rel=0.02)
        assert parameters[f"transimpedance_{band}"] == pytest.approx(KNOWN[band]["transimpedance"], rel=0.02)

        # Codes left out of the fit follow too
        predicted = 20 * np.log10(model.band_gain(current, VT_27C, *(parameters[f"{key}_{band}"]
                                                                     for key in model.BAND_KEYS)))
        assert np.max(np.abs(predicted - known_gains_db(band))) < 0.05
    for band in model.PASSBANDS:
        assert parameters[f"noise_first_{band}"] == pytest.approx(0.6, rel=1e-6)
        assert parameters[f"noise_second_{band}"] == pytest.approx(4000.0, rel=1e-6)


def test_fit_current_gives_fixed_part_and_step():
    result = model.fit_current([0, 5, 10, 15], [2.4e-3, 3.4e-3, 4.4e-3, 5.4e-3])
    assert result["i0"] == pytest.approx(2.4e-3, rel=1e-9)
    assert result["i_step"] == pytest.approx(2.0e-4, rel=1e-9)


@pytest.mark.parametrize("codes, currents", [
    ([0, 5, 10], [2.4e-3, 3.4e-3, 4.4e-3]),
    ([0, 5, 10, 15], [2.4e-3, 3.4e-3, -4.4e-3, 5.4e-3]),
    ([0, 5, 5, 15], [2.4e-3, 3.4e-3, 4.4e-3, 5.4e-3]),
    ([0, 5, 10, 15], [2.4e-3, float("nan"), 4.4e-3, 5.4e-3]),
    ([0, 5, 10, 15], ["2.4m", 3.4e-3, 4.4e-3, 5.4e-3]),
])
def test_fit_current_refuses_garbled_input(codes, currents):
    with pytest.raises(DataError):
        model.fit_current(codes, currents)


def test_fit_refuses_a_missing_band_or_a_bad_gain():
    current = model.stage2_current(np.array(FIT), KNOWN["i0"], KNOWN["i_step"])
    gains = {band: known_gains_db(band)[FIT] for band in model.BANDS}
    noise = {band: [2.5, 2.5, 2.5, 2.5] for band in model.PASSBANDS}
    with pytest.raises(DataError):
        model.fit(27, FIT, current, {"low": gains["low"], "high": gains["high"]}, noise)
    with pytest.raises(DataError):
        model.fit(27, FIT, current, {**gains, "high": [20.0, float("inf"), 21.0, 22.0]}, noise)
    with pytest.raises(DataError):
        model.fit(27, FIT, current, gains, {"low": [2.5, 2.5, 2.5]})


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
    code0, code4, code8 = table[0], table[4], table[8]

    # gm3 0.2 S: low 100 ohm x 0.1 S, high 50 ohm x (0.2/1.5 + 0.2) S
    assert code0[1] == pytest.approx(20.0, abs=1e-4)
    assert code0[3] == pytest.approx(20 * math.log10(50 * (0.2 / 1.5 + 0.2)), abs=1e-4)
    assert code0[2] == pytest.approx(20 * math.log10(10 * math.hypot(0.05, 0.03)), abs=1e-4)
    assert code0[4] == pytest.approx(code0[1] - code0[2], abs=1e-6)

    # gm3 0.25 S at code 4 and 0.3 S at code 8
    assert code4[2] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert code8[1] == pytest.approx(20 * math.log10(20.0), abs=1e-4)

    # Noise factor 2 in both bands at code 0, so 3.01 dB and the source's own noise
    assert code0[5] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert code0[6] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert code0[7] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 290 * 50), rel=1e-6)


@pytest.mark.parametrize("change", ["drop", "unknown", "twice", "garbled"])
def test_model_refuses_a_bad_parameter_file(icarus, cases, tmp_path, change):
    lines = (cases / "model_known.params").read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("branch_im_stop")]
    elif change == "unknown":
        lines.append("branch_phase_low 0.1")
    elif change == "twice":
        lines.append("i_step 3e-4")
    else:
        lines = [line.replace("i0 5", "i0 five") for line in lines]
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
