"""Datasheet plots."""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
BLOCKS = ("lna_input", "lna_second", "lna_buffer", "lna_reference", "lna_dac", "lna_tilt")
NAMES = ("plot_s21_corners", "plot_tilt", "plot_trim_tt", "plot_nf_s11", "plot_model")


def write_cells(folder, note="extracted by Magic"):
    lines = ["* The cells of the bench"]
    for block in BLOCKS:
        lines += [f"* {block}, {note}", f".subckt {block} a b", "r1 a b 1k", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def write_rf(folder):
    folder.mkdir(parents=True)
    write_cells(folder)

    # Code 6 has the deepest notch and qualifies
    rows = ["code,s21_low_db,s21_high_db,imbalance_db,rejection_db,nf_low_db,nf_high_db"]
    for code in range(16):
        low, high = 15 + 0.4 * code, 17 + 0.3 * code
        rejection = 50 - 4 * abs(code - 6)
        rows.append(f"{code},{low},{high},{abs(low - high)},{rejection},2.5,3.3")
    (folder / "rf_codes.csv").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("# tilt code 3, the best balance at depth code 8\ncode = 6\ntilt = 3\n")

    # Band centres of the tilt step, the low band falling and the high band rising with the code
    centres = np.linspace(24.5e9, 36.5e9, 13)
    for tilt in range(8):
        gain = np.where(centres < 30e9, 10 ** ((18 - 0.5 * tilt) / 20), 10 ** ((16.5 + 0.5 * tilt) / 20))
        np.savetxt(folder / f"tilt_code{tilt}.txt", np.column_stack([centres, gain, 0 * gain]), fmt="%15.8e")

    # S-parameters and noise of the picked code alone
    frequency = np.linspace(1e9, 100e9, 991)
    s21 = 8 * (frequency - 30e9) / (frequency + 5e9) + 0.01
    s11 = np.full_like(frequency, 0.3)
    s12 = np.full_like(frequency, 1e-4)
    data = np.column_stack([frequency, s11, 0 * s11, s21, 0 * s21, s12, 0 * s12, s11, 0 * s11])
    np.savetxt(folder / "sp_code6.s2p", data, fmt="%.7e", header="# Hz S RI R 50", comments="")
    band = np.linspace(24.5e9, 36.5e9, 13)
    np.savetxt(folder / "noise_code6.txt", np.column_stack([band, np.full_like(band, 2e-9)]), fmt="%15.8e")
    np.savetxt(folder / "gain_code6.txt", np.column_stack([band, np.full_like(band, 2.0), 0 * band]), fmt="%15.8e")


def write_model(folder):
    folder.mkdir(parents=True)
    write_cells(folder)
    rows = ["code,fit,s21_low_db,s21_high_db,stop_min_db,model_low_db,model_high_db,model_stop_db"]
    for code in range(16):
        fit = int(code in (0, 5, 10, 15))
        rows.append(f"{code},{fit},{15 + 0.4 * code},{17 + 0.3 * code},-20,{15.1 + 0.4 * code},{16.9 + 0.3 * code},-19")
    (folder / "model_codes.csv").write_text("\n".join(rows) + "\n")


def draw(run, out, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(out), *options],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for corner in ("tt", "ss_hot"):
        write_rf(folder / "spec" / "rf" / corner)
        write_model(folder / "spec" / "model" / corner)
    return folder


def test_all_plots(run, tmp_path):
    result = draw(run, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in NAMES:
        path = tmp_path / "out" / f"{name}.png"
        assert f"{name}.png written" in result.stdout
        assert path.stat().st_size < 100_000
        assert png_size(path) == (700, 450)


def test_missing_model_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "model")
    result = draw(run, tmp_path / "out", "--plot", "trim_tt", "--plot", "model")
    assert result.returncode == 1
    assert "model failed" in result.stderr
    assert "no corner folders" in result.stderr
    assert (tmp_path / "out" / "plot_trim_tt.png").is_file()
    assert not (tmp_path / "out" / "plot_model.png").exists()


def test_garbled_table_fails(run, tmp_path):
    table = run / "spec" / "rf" / "ss_hot" / "rf_codes.csv"
    table.write_text(table.read_text().replace("\n3,", "\nthree,"))
    result = draw(run, tmp_path / "out", "--plot", "s21_corners")
    assert result.returncode == 1
    assert "rf_codes.csv:5: cannot parse" in result.stderr


def test_schematic_run_fails(run, tmp_path):
    write_cells(run / "spec" / "rf" / "tt", note="from the schematic")
    result = draw(run, tmp_path / "out", "--plot", "nf_s11")
    assert result.returncode == 1
    assert "is not an extracted layout" in result.stderr


def test_missing_tilt_step_fails(run, tmp_path):
    (run / "spec" / "rf" / "ss_hot" / "tilt_code5.txt").unlink()
    result = draw(run, tmp_path / "out", "--plot", "tilt")
    assert result.returncode == 1
    assert "tilt failed" in result.stderr
    assert not (tmp_path / "out" / "plot_tilt.png").exists()
