"""Loop stability after an input kick."""

import subprocess
import sys

import numpy as np
import pytest

from measure import DataError
from measure.kick import decay_ratio, growth_ratio, main, ringing, worst
from measure.spice import read_wrdata

from conftest import ROOT

NANOSECOND = 1e-9
KICK = 1e-9
SETTLED = 0.6


def uneven_grid(stop, step=1e-12, seed=3):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.4, 1.6, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps), [KICK]))
    time = np.unique(time[time < stop])
    return np.append(time, stop)


def ring(modes, stop=KICK + 3 * NANOSECOND):
    """Settled output plus modes (amplitude, frequency, time constant) started at the kick.

    A negative time constant gives a growing mode and None a sustained one.
    """
    time = uneven_grid(stop)
    after = np.clip(time - KICK, 0, None)
    values = np.full(time.size, SETTLED)
    for amplitude, frequency, constant in modes:
        envelope = np.ones(time.size) if constant is None else np.exp(-after / constant)
        values += np.where(time >= KICK, amplitude * envelope * np.cos(2 * np.pi * frequency * after), 0)
    return time, values


# Ringing

def test_ringing_takes_largest_deviation_of_either_sign():
    time = np.linspace(0, 1e-9, 101)
    values = np.full(time.size, 1.0)
    values[30], values[60] = 1.3, 0.5
    assert ringing(time, values, 0, 1e-9, 1.0) == pytest.approx(0.5)
    values[30], values[60] = 0.5, 1.3
    assert ringing(time, values, 0, 1e-9, 1.0) == pytest.approx(0.5)
    assert ringing(time, values, 0, 0.5e-9, 1.0) == pytest.approx(0.5)
    assert ringing(time, values, 0.35e-9, 1e-9, 1.0) == pytest.approx(0.3)


def test_ringing_window_edges():
    time = np.linspace(0, 1e-9, 101)
    values = np.where(time > 0.5e-9, 2.0, 1.0)
    assert ringing(time, values, 0, 0.5e-9, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert ringing(time, values, 0, 0.505e-9, 1.0) == pytest.approx(0.5)
    assert ringing(time, values, 0, 0.51e-9, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "start, stop, message",
    [(-1e-10, 0.5e-9, "outside"), (0.5e-9, 1.1e-9, "outside"), (0.5e-9, 0.4e-9, "not before"), (0.5e-9, 0.52e-9, "samples")],
)
def test_bad_ringing_windows_raise(start, stop, message):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(DataError, match=message):
        ringing(time, np.ones(time.size), start, stop, 1.0)


# Ratios

def test_decaying_mode():
    time, values = ring([(0.1, 30e9, 0.4 * NANOSECOND)])
    assert decay_ratio(time, values, KICK, SETTLED) == pytest.approx(np.exp(-2), rel=0.01)
    growth = growth_ratio(time, values, KICK, SETTLED, 10e-6)
    assert growth == pytest.approx(np.exp(-5), rel=0.01)
    assert growth.reason is None


def test_sustained_mode():
    time, values = ring([(0.01, 30e9, None)])
    assert decay_ratio(time, values, KICK, SETTLED) == pytest.approx(1, rel=0.01)
    assert growth_ratio(time, values, KICK, SETTLED, 10e-6) == pytest.approx(1, rel=0.01)


def test_growing_mode():
    time, values = ring([(0.01, 30e9, -1 * NANOSECOND)])
    assert decay_ratio(time, values, KICK, SETTLED) == pytest.approx(np.exp(0.8), rel=0.01)
    assert growth_ratio(time, values, KICK, SETTLED, 10e-6) == pytest.approx(np.exp(2), rel=0.01)


def test_weak_growing_mode_under_passband_ringing():
    # The fast 100 mV ring hides a 1 mV mode growing with 0.5 ns in the decay ratio
    time, values = ring([(0.1, 30e9, 0.1 * NANOSECOND), (1e-3, 10e9, -0.5 * NANOSECOND)])
    decay = decay_ratio(time, values, KICK, SETTLED)
    growth = growth_ratio(time, values, KICK, SETTLED, 10e-6)
    assert decay < 0.1
    assert growth > 1
    assert growth == pytest.approx(np.exp(4), rel=0.02)


def test_quiet_output_reports_floor():
    time, values = ring([(1e-6, 30e9, None)])
    growth = growth_ratio(time, values, KICK, SETTLED, 10e-6)
    assert growth == 0
    assert "floor" in growth.reason


def test_growth_out_of_the_floor():
    time, values = ring([(0.1, 30e9, 0.05 * NANOSECOND), (1e-9, 10e9, -0.2 * NANOSECOND)])
    # The later mode peaks at 3 ns with 1 nV * e^15, and the floor stands in below it
    growth = growth_ratio(time, values, KICK, SETTLED, 10e-6)
    assert growth == pytest.approx(1e-9 * np.exp(15) / 10e-6, rel=0.01)
    assert growth.reason is None


def test_run_too_short_raises():
    time, values = ring([(0.1, 30e9, 0.4 * NANOSECOND)], stop=KICK + 2.9 * NANOSECOND)
    assert decay_ratio(time, values, KICK, SETTLED) == pytest.approx(np.exp(-2), rel=0.01)
    with pytest.raises(DataError, match="at least 3 ns"):
        growth_ratio(time, values, KICK, SETTLED, 10e-6)


def test_decay_window_beyond_data_raises():
    time, values = ring([(0.1, 30e9, 0.4 * NANOSECOND)], stop=KICK + 0.9 * NANOSECOND)
    with pytest.raises(DataError, match="outside"):
        decay_ratio(time, values, KICK, SETTLED)


def test_still_output_raises():
    time, values = ring([])
    with pytest.raises(DataError, match="does not move"):
        decay_ratio(time, values, KICK, SETTLED)


def test_bad_ratio_inputs_raise():
    time, values = ring([(0.1, 30e9, 0.4 * NANOSECOND)])
    with pytest.raises(DataError, match="floor_v"):
        growth_ratio(time, values, KICK, SETTLED, 0)
    with pytest.raises(DataError, match="not finite"):
        decay_ratio(time, values, KICK, float("nan"))
    values[10] = np.inf
    with pytest.raises(DataError, match="inf"):
        growth_ratio(time, values, KICK, SETTLED, 10e-6)


def test_ngspice_rlc_ring(simulate):
    # Series RLC with 2L/R = 0.4 ns, stepped by 0.1 V at 1 ns
    folder = simulate("rlc_kick.cir")
    data = read_wrdata(folder / "rlc_kick.txt", columns=2)
    time, values = data[:, 0], data[:, 1]
    assert decay_ratio(time, values, KICK, 0.1) == pytest.approx(np.exp(-2), rel=0.02)
    assert growth_ratio(time, values, KICK, 0.1, 1e-6) == pytest.approx(np.exp(-6.25), rel=0.1)


# Command line

def write_kick(folder, code, modes, style="comment", name=None):
    time, values = ring(modes)
    rows = "".join(f" {t: .8e} {v: .8e} \n" for t, v in zip(time, values))
    parameters = f"t_kick={KICK:g} v_settled={SETTLED:g}"
    path = folder / (name or f"kick_code{code}.txt")
    if style == "comment":
        path.write_text(f"# {parameters}\n" + rows)
    else:
        path.write_text(" time            v(out)         \n" + rows)
        path.with_suffix(".par").write_text(parameters + "\n")
    return path


def code_modes(code, worst_decay, worst_growth):
    modes = [(0.1, 30e9, 0.3 * NANOSECOND)]
    if code == worst_decay:
        modes = [(0.1, 30e9, 0.5 * NANOSECOND)]
    if code == worst_growth:
        modes.append((1e-3, 10e9, -0.5 * NANOSECOND))
    return modes


def kick_folder(folder, worst_decay, worst_growth):
    folder.mkdir(exist_ok=True)
    for code in range(16):
        modes = code_modes(code, worst_decay, worst_growth)
        write_kick(folder, code, modes, style="comment" if code % 2 else "sidecar")
    return folder


def report(output):
    lines = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return {key: float(value) for key, value in lines.items()}


@pytest.mark.parametrize("worst_decay, worst_growth", [(3, 12), (12, 3)])
def test_command_line_reports_worst_code(tmp_path, capsys, worst_decay, worst_growth):
    folder = kick_folder(tmp_path / "kicks", worst_decay, worst_growth)
    assert main([str(folder)]) == 0
    figures = report(capsys.readouterr().out)
    assert figures["decay_code"] == worst_decay
    assert figures["decay_ratio"] == pytest.approx(np.exp(-0.8 / 0.5), rel=0.01)
    assert figures["growth_code"] == worst_growth
    time, values = ring(code_modes(worst_growth, worst_decay, worst_growth))
    expected = growth_ratio(time, values, KICK, SETTLED, 10e-6)
    assert expected > 10
    assert figures["growth_ratio"] == pytest.approx(expected, rel=1e-5)


def test_command_line_worst_decay_without_growth(tmp_path, capsys):
    folder = kick_folder(tmp_path / "kicks", 9, None)
    assert main([str(folder)]) == 0
    figures = report(capsys.readouterr().out)
    assert figures["decay_code"] == 9
    assert figures["decay_ratio"] == pytest.approx(np.exp(-0.8 / 0.5), rel=0.01)
    assert figures["growth_ratio"] < 1


def test_command_line_tie_takes_lower_code(tmp_path, capsys):
    folder = kick_folder(tmp_path / "kicks", 11, None)
    write_kick(folder, 4, code_modes(11, 11, None))
    (folder / "kick_code4.par").unlink()
    assert main([str(folder)]) == 0
    figures = report(capsys.readouterr().out)
    assert figures["decay_code"] == 4


def test_command_line_as_module(tmp_path):
    folder = kick_folder(tmp_path / "kicks", 5, None)
    result = subprocess.run(
        [sys.executable, "-m", "measure.kick", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    figures = report(result.stdout)
    assert figures["decay_code"] == 5
    assert set(figures) >= {"decay_ratio", "growth_ratio", "decay_code"}

    (folder / "kick_code7.txt").unlink()
    result = subprocess.run(
        [sys.executable, "-m", "measure.kick", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 1
    assert "codes [7]" in result.stderr
    assert "decay_ratio" not in result.stdout


def break_missing(folder):
    (folder / "kick_code15.txt").unlink()


def break_extra(folder):
    write_kick(folder, 16, [(0.1, 30e9, 0.3 * NANOSECOND)])


def break_duplicate(folder):
    write_kick(folder, 3, [(0.1, 30e9, 0.3 * NANOSECOND)], name="kick_code03.txt")


def break_name(folder):
    write_kick(folder, 3, [(0.1, 30e9, 0.3 * NANOSECOND)], name="kick_code3b.txt")


def break_empty(folder):
    (folder / "kick_code4.txt").write_text("")


def break_empty_with_sidecar(folder):
    (folder / "kick_code5.txt").write_text("\n")
    (folder / "kick_code5.par").write_text("t_kick=1e-9 v_settled=0.6\n")


def break_data(folder):
    path = folder / "kick_code5.txt"
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e-11 garbage"
    path.write_text("\n".join(lines) + "\n")


def break_columns(folder):
    path = folder / "kick_code5.txt"
    path.write_text(path.read_text().replace(" \n", " 0.0 \n"))


def break_parameters(folder):
    (folder / "kick_code6.par").unlink()


def break_both_parameters(folder):
    (folder / "kick_code7.par").write_text("t_kick=1e-9 v_settled=0.6\n")


def break_settled_value(folder):
    (folder / "kick_code8.par").write_text("t_kick=1e-9\n")


@pytest.mark.parametrize(
    "damage, message",
    [
        (break_missing, "codes [15]"),
        (break_extra, "unknown codes [16]"),
        (break_duplicate, "two files"),
        (break_name, "cannot read a trim code"),
        (break_empty, "is empty"),
        (break_empty_with_sidecar, "is empty"),
        (break_data, "cannot parse"),
        (break_columns, "3 columns, 2 expected"),
        (break_parameters, "neither"),
        (break_both_parameters, "parameter line and a sidecar"),
        (break_settled_value, "lacks v_settled"),
    ],
)
def test_command_line_refuses_bad_folders(tmp_path, capsys, damage, message):
    folder = kick_folder(tmp_path / "kicks", 3, None)
    damage(folder)
    assert main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "decay_ratio" not in captured.out


def test_command_line_refuses_missing_folder(tmp_path, capsys):
    assert main([str(tmp_path / "nokit")]) == 1
    assert "not a folder" in capsys.readouterr().err


def test_command_line_one_code(tmp_path, capsys):
    folder = tmp_path / "kicks"
    folder.mkdir()
    write_kick(folder, 9, code_modes(9, 9, None))
    assert main([str(folder), "--code", "9"]) == 0
    figures = report(capsys.readouterr().out)
    assert figures["decay_code"] == 9
    assert figures["decay_ratio"] == pytest.approx(np.exp(-0.8 / 0.5), rel=0.01)

    # Another code's file, or none for the code asked, is refused
    write_kick(folder, 3, code_modes(3, 9, None))
    assert main([str(folder), "--code", "9"]) == 1
    assert "unknown codes [3]" in capsys.readouterr().err
    assert main([str(folder / "nokit"), "--code", "9"]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main([str(empty), "--code", "9"]) == 1
    assert "no kick file for codes [9]" in capsys.readouterr().err


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_code_pairs(reverse):
    results = [((4, 0), 0.002, 0.05), ((4, 15), 0.004, 0.01), ((0, 15), 0.003, 0.20), ((7, 0), 0.001, 0.02)]
    assert worst(results[::-1] if reverse else results) == (0.004, (4, 15), 0.20, (0, 15))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_tie_takes_the_lower_pair(reverse):
    results = [((7, 0), 0.003, 0.1), ((0, 15), 0.003, 0.1), ((0, 3), 0.001, 0.05)]
    assert worst(results[::-1] if reverse else results) == (0.003, (0, 15), 0.1, (0, 15))


def test_worst_of_plain_codes():
    assert worst([(3, 0.01, 0.2), (2, 0.01, 0.3)]) == (0.01, 2, 0.3, 2)


def test_worst_needs_results():
    with pytest.raises(DataError, match="no kick results"):
        worst([])
