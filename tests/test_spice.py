"""ngspice runs and wrdata files."""

import os
import shutil

import numpy as np
import pytest

from measure import DataError, MeasureError, SimulationError
from measure.spice import error_lines, read_wrdata, run


def rc_response(frequency):
    return 1 / (1 + 2j * np.pi * frequency * 1e3 * 0.1e-12)


# Runs

def test_clean_run_returns_log(simulate):
    folder = simulate("clean_run.cir")
    log = (folder / "clean_run.log").read_text()
    assert "v(out) = 7.500000e-01" in log


def test_run_returns_log_text(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    shutil.copy(cases / "clean_run.cir", tmp_path)
    text = run(tmp_path / "clean_run.cir", tmp_path / "clean.log")
    assert "v(out) = 7.500000e-01" in text


@pytest.mark.parametrize(
    "deck, evidence",
    [
        ("error_model.cir", "could not find a valid modelname"),
        ("error_include.cir", "Could not find include file"),
        ("error_command.cir", "no such command"),
        ("error_measure.cir", "failed"),
        ("error_timestep.cir", "Timestep too small"),
        ("error_rbase.cir", "No Rbase vector given"),
        ("error_nodeset.cir", "Nodeset on non-existent node"),
    ],
)
def test_failed_run_raises(simulate, deck, evidence):
    with pytest.raises(SimulationError, match=evidence):
        simulate(deck)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        run(tmp_path / "nokit.cir", tmp_path / "nokit.log")


def stand_in_ngspice(folder, monkeypatch, body):
    """Put a shell script named ngspice first on PATH."""
    binary = folder / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")


def test_exit_code_alone_raises(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, 'echo "Note: all fine" > "$4"\nexit 3')
    (tmp_path / "probe.cir").write_text("probe\n.end\n")
    with pytest.raises(SimulationError, match="exit code 3"):
        run("probe.cir", "probe.log", cwd=tmp_path)


def test_missing_log_raises(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "exit 0")
    (tmp_path / "probe.cir").write_text("probe\n.end\n")
    with pytest.raises(SimulationError, match="no log written"):
        run("probe.cir", "probe.log", cwd=tmp_path)


def test_time_out_raises(simulate):
    with pytest.raises(SimulationError, match="did not finish"):
        simulate("endless_loop.cir", timeout_s=2)


def test_simulation_error_is_measure_error():
    assert issubclass(SimulationError, MeasureError)
    assert issubclass(DataError, MeasureError)
    assert issubclass(DataError, ValueError)


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(nokit)",
        "ERROR: fatal error in ngspice, exit(1)",
        "error: cannot open file",
        "Fatal error: out of memory",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
        "tran simulation(s) aborted",
        "frobnicate: no such command available in ngspice",
        "Unable to open input file nokit.cir",
        " .meas tran tx when v(a)=5 rise=1 failed!",
        "measure tdelay failed",
        "could not find a valid modelname",
    ],
)
def test_error_lines_found(line):
    assert error_lines(f"Circuit: probe\n{line}\nNote: done\n") == [line.strip()]


def test_clean_log_has_no_error_lines():
    text = (
        "Note: No compatibility mode selected!\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "No. of Data Rows : 59\n"
        "tx                  =  1.500000e-09\n"
        "Note: Simulation executed from .control section\n"
    )
    assert error_lines(text) == []


# wrdata formats

def test_wrdata_repeats_scale_per_vector(simulate):
    folder = simulate("wrdata_formats.cir")
    data = read_wrdata(folder / "ac_plain.txt", columns=6)
    frequency = np.array([1e9, 2e9, 3e9])
    assert data.shape == (3, 6)
    np.testing.assert_allclose(data[:, 0], frequency)
    np.testing.assert_allclose(data[:, 3], frequency)
    np.testing.assert_allclose(data[:, 1] + 1j * data[:, 2], rc_response(frequency), rtol=1e-7)
    np.testing.assert_allclose(data[:, 4:], [[1, 0]] * 3)


def test_wrdata_header_line_skipped(simulate):
    folder = simulate("wrdata_formats.cir")
    first_line = (folder / "ac_names.txt").read_text().splitlines()[0].split()
    assert first_line == ["frequency", "v(out)", "v(out)", "frequency", "v(in)", "v(in)"]
    np.testing.assert_array_equal(
        read_wrdata(folder / "ac_names.txt", columns=6), read_wrdata(folder / "ac_plain.txt")
    )


def test_wrdata_single_scale(simulate):
    folder = simulate("wrdata_formats.cir")
    single = read_wrdata(folder / "ac_single.txt", columns=5)
    named = read_wrdata(folder / "ac_single_names.txt", columns=5)
    plain = read_wrdata(folder / "ac_plain.txt")
    np.testing.assert_array_equal(single, named)
    np.testing.assert_array_equal(single, plain[:, [0, 1, 2, 4, 5]])


def test_wrdata_transient(simulate):
    folder = simulate("wrdata_formats.cir")
    data = read_wrdata(folder / "tran_single.txt", columns=3)
    assert data[0, 0] == 0 and data[-1, 0] == pytest.approx(1e-9)
    assert (np.diff(data[:, 0]) > 0).all()
    np.testing.assert_allclose(data[:, 2], np.sin(2 * np.pi * 1e9 * data[:, 0]), atol=1e-6)


def test_wrdata_comment_lines_skipped(tmp_path):
    path = tmp_path / "noted.txt"
    path.write_text("# t_kick=1e-09\n time v(out)\n 0.0 1.0\n 1.0 2.0\n")
    np.testing.assert_array_equal(read_wrdata(path, columns=2), [[0, 1], [1, 2]])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "holds no data"),
        (" time v(out)\n", "holds no data"),
        (" 0.0 1.0\n 1.0 garbage\n", "cannot parse"),
        (" 0.0 1.0\n 1.0 2.0 3.0\n", "columns"),
        (" 0.0 1.0\n 1.0 nan\n", "nan"),
        (" 0.0 1.0\n 1.0 -inf \n", "inf"),
        (" 0.0 1.0\n v(out) 2.0\n", "cannot parse"),
    ],
)
def test_wrdata_bad_file_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        read_wrdata(path)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        read_wrdata(tmp_path / "nokit.txt")


def test_wrdata_column_count_checked(simulate):
    folder = simulate("wrdata_formats.cir")
    with pytest.raises(DataError, match="5 columns, 6 expected"):
        read_wrdata(folder / "ac_single.txt", columns=6)
