"""Datasheet plots"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise, sparams, spice, trim  # noqa: E402
from measure.errors import DataError, MeasureError  # noqa: E402
from measure.netlist import blocks, unextracted  # noqa: E402

F_LOW = 24.5e9
F_HIGH = 36.5e9
F_BLOCK = 30e9
SPAN = (15e9, 45e9)
TILT_CODES = range(8)
CODES = list(range(16))
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold")
RF_COLUMNS = ("code", "s21_low_db", "s21_high_db", "rejection_db")
MODEL_COLUMNS = ("code", "fit", "s21_low_db", "s21_high_db", "model_low_db", "model_high_db")


def corner_folders(run, bench):
    folder = run / "spec" / bench
    found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise DataError(f"{folder} holds no corner folders, so bench {bench} has not run there")

    # Put the locked corners first, in the order of the results table
    ordered = [name for name in CORNER_ORDER if name in found] + [name for name in found if name not in CORNER_ORDER]
    return {name: folder / name for name in ordered}


def check_extracted(folder):
    """Require every block in the run's cells.spice to be a Magic extraction."""
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not blocks(text):
        raise DataError(f"{path} holds no blocks")
    drawn = unextracted(text)
    if drawn:
        raise DataError(f"{path}: {drawn[0]} is not an extracted layout")


def read_table(path, columns):
    """Rows of a bench's CSV table, one per trim code 0 to 15, as numbers."""
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            missing = [name for name in columns if name not in (reader.fieldnames or [])]
            if missing:
                raise DataError(f"{path} lacks the columns {', '.join(missing)}")
            rows = []
            for row in reader:
                try:
                    values = {name: float(row[name]) for name in columns}
                except (TypeError, ValueError):
                    raise DataError(f"{path}:{reader.line_num}: cannot parse {row}") from None
                if not all(np.isfinite(value) for value in values.values()):
                    raise DataError(f"{path}:{reader.line_num}: value is not finite")
                values["code"] = int(values["code"])
                rows.append(values)
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if sorted(row["code"] for row in rows) != CODES:
        raise DataError(f"{path} must hold codes 0 to 15 exactly once each")
    return sorted(rows, key=lambda row: row["code"])


def rf_corners(run):
    """Trim rows and picked code of every corner of the rf bench."""
    corners = {}
    for name, folder in corner_folders(run, "rf").items():
        check_extracted(folder)
        rows = read_table(folder / "rf_codes.csv", RF_COLUMNS)
        code, _ = trim.pick_code(rows)
        corners[name] = (folder, rows, code)
    return corners


def printed_tilt(folder):
    """The tilt code that the rf bench printed in one run folder."""
    try:
        log = (folder / "command.log").read_text()
    except OSError as error:
        raise DataError(f"cannot read {folder / 'command.log'}: {error.strerror}") from None
    found = re.findall(r"^tilt = (\d+)$", log, re.M)
    if len(found) != 1:
        raise DataError(f"{folder / 'command.log'} names {len(found)} tilt codes, not one")
    return int(found[0])


def decibels(values):
    return 20 * np.log10(np.abs(values))


def span(network):
    frequency = network.f
    inside = (frequency >= SPAN[0]) & (frequency <= SPAN[1])
    if np.count_nonzero(inside) < 2:
        raise DataError(f"{network.name} does not cover 15 to 45 GHz")
    return frequency[inside] / 1e9, network.s[inside]


def nf_curve(folder, code):
    spectrum = spice.read_wrdata(folder / f"noise_code{code}.txt", columns=2)
    gain = spice.read_wrdata(folder / f"gain_code{code}.txt", columns=3)
    if spectrum.shape[0] != gain.shape[0] or not np.allclose(spectrum[:, 0], gain[:, 0]):
        raise DataError(f"{folder}: code {code} has different noise and gain frequencies")

    # Evaluate NF at every point of the noise sweep
    frequency = gain[:, 0]
    response = gain[:, 1] + 1j * gain[:, 2]
    figure = [noise.nf_at(frequency, spectrum[:, 1] ** 2, response, point) for point in frequency]
    return frequency / 1e9, np.array(figure)


def mark_bands(axes, blocker=True):
    for frequency, label in ((F_LOW, "Band centres"), (F_HIGH, None)):
        axes.axvline(frequency / 1e9, color="grey", linestyle="--", linewidth=0.8, label=label)
    if blocker:
        axes.axvline(F_BLOCK / 1e9, color="tab:red", linestyle=":", linewidth=1.0, label="30 GHz blocker")


def finish(figure, run, out, name):
    label = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    # Stamp the source and save
    figure.text(0.01, 0.01, f"Extracted layout, run {label}, drawn by doc/plots.py",
                fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = out / f"{name}.png"
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py", "Source": str(label)},
                   pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def plot_s21_corners(run, out):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, (folder, _, code) in rf_corners(run).items():
        frequency, s = span(sparams.read_touchstone(folder / f"sp_code{code}.s2p"))
        axes.plot(frequency, decibels(s[:, 1, 0]), label=f"{name}, tilt {printed_tilt(folder)}, depth {code}")
    mark_bands(axes)
    axes.set(xlabel="Frequency (GHz)", ylabel="S21 (dB)", xlim=(15, 45), title="S21 at the picked code pair")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, run, out, "plot_s21_corners")


def tilt_imbalance(folder):
    """S21 at 24.5 GHz less S21 at 36.5 GHz at each tilt code of the rf bench's tilt step."""
    found = []
    for tilt in TILT_CODES:
        data = spice.read_wrdata(folder / f"tilt_code{tilt}.txt", columns=3)
        s21_db = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
        ends = [np.flatnonzero(np.isclose(data[:, 0], frequency)) for frequency in (F_LOW, F_HIGH)]
        if any(end.size != 1 for end in ends):
            raise DataError(f"{folder / f'tilt_code{tilt}.txt'} has no single point at each band centre")
        found.append(float(s21_db[ends[0][0]] - s21_db[ends[1][0]]))
    return found


def plot_tilt(run, out):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, (folder, _, _) in rf_corners(run).items():
        imbalance = tilt_imbalance(folder)
        line, = axes.plot(TILT_CODES, imbalance, "o-", label=name)
        tilt = printed_tilt(folder)
        axes.plot([tilt], [imbalance[tilt]], "s", color=line.get_color(), markersize=10, fillstyle="none")
    axes.axhspan(-2, 2, color="tab:green", alpha=0.08, label="2 dB of imbalance")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set(xlabel="Tilt code", ylabel="S21 at 24.5 GHz less S21 at 36.5 GHz (dB)", xticks=list(TILT_CODES),
             title="Tilt step at depth code 8, with the picked tilt codes as squares")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, run, out, "plot_tilt")


def plot_trim_tt(run, out):
    corners = rf_corners(run)
    if "tt" not in corners:
        raise DataError(f"{run / 'spec' / 'rf'} has no tt corner")
    folder, rows, code = corners["tt"]
    codes = [row["code"] for row in rows]
    tilt = printed_tilt(folder)

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(codes, [row["s21_low_db"] for row in rows], "o-", label="S21 at 24.5 GHz")
    axes.plot(codes, [row["s21_high_db"] for row in rows], "s-", label="S21 at 36.5 GHz")
    axes.plot(codes, [row["rejection_db"] for row in rows], "^-", label="Rejection ratio")
    axes.axvline(code, color="black", linestyle="--", linewidth=0.8, label=f"Picked depth code {code}")
    axes.set(xlabel="Depth code", ylabel="dB", xticks=codes, title=f"Depth sweep at tt, at the picked tilt code {tilt}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, run, out, "plot_trim_tt")


def plot_nf_s11(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 4.5))
    for name, (folder, _, code) in rf_corners(run).items():
        frequency, nf_db = nf_curve(folder, code)
        left.plot(frequency, nf_db, "o-", markersize=3, label=f"{name}, code {code}")
        frequency, s = span(sparams.read_touchstone(folder / f"sp_code{code}.s2p"))
        right.plot(frequency, decibels(s[:, 0, 0]), label=f"{name}, code {code}")
    left.set(xlabel="Frequency (GHz)", ylabel="NF (dB)", title="Noise figure")
    right.set(xlabel="Frequency (GHz)", ylabel="S11 (dB)", xlim=(15, 45), title="Input match")
    mark_bands(left, blocker=False)
    mark_bands(right, blocker=False)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    left.legend(fontsize=8)
    return finish(figure, run, out, "plot_nf_s11")


def plot_model(run, out):
    figure, panels = plt.subplots(1, 2, figsize=(7, 4.5), sharey=True)
    for index, (name, folder) in enumerate(corner_folders(run, "model").items()):
        check_extracted(folder)
        rows = read_table(folder / "model_codes.csv", MODEL_COLUMNS)

        # Draw transistors solid and the model dashed, circling the fit codes
        codes = np.array([row["code"] for row in rows])
        fit = np.array([row["fit"] == 1 for row in rows])
        colour = f"C{index}"
        panels[0].plot([], [], "-", color=colour, label=name)
        for axes, band in zip(panels, ("low", "high")):
            circuit = np.array([row[f"s21_{band}_db"] for row in rows])
            axes.plot(codes, circuit, "-", color=colour)
            axes.plot(codes, [row[f"model_{band}_db"] for row in rows], "--", color=colour)
            axes.plot(codes[fit], circuit[fit], "o", color=colour, markerfacecolor="none")

    # Give line styles a legend of their own
    panels[1].plot([], [], "-", color="black", label="Transistors")
    panels[1].plot([], [], "--", color="black", label="Model")
    panels[1].plot([], [], "o", color="black", markerfacecolor="none", label="Fit code")
    for axes, frequency in zip(panels, ("24.5", "36.5")):
        axes.set(xlabel="Trim code", title=f"S21 at {frequency} GHz", xticks=CODES[::3])
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="lower right")
    panels[0].set_ylabel("S21 (dB)")
    figure.suptitle("Model against transistors")
    return finish(figure, run, out, "plot_model")


PLOTS = {
    "s21_corners": plot_s21_corners,
    "tilt": plot_tilt,
    "trim_tt": plot_trim_tt,
    "nf_s11": plot_nf_s11,
    "model": plot_model,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from one signoff run.")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/divnotch", type=Path,
                        help="folder of a signoff run of signoff/divnotch.toml")
    parser.add_argument("--plot", action="append", choices=list(PLOTS), help="draw only this plot (repeatable)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    options = parser.parse_args()

    run = options.run.resolve()
    if not (run / "spec").is_dir():
        print(f"plots: {run} is not a signoff run folder (no spec/ in it)", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)

    # Keep drawing past a failed plot, so that one run reports every missing input
    failed = []
    for name in options.plot or list(PLOTS):
        try:
            path = PLOTS[name](run, options.out)
        except MeasureError as error:
            plt.close("all")
            print(f"plots: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        print(f"plots: {path.name} written, {path.stat().st_size // 1024} kB", flush=True)
    if failed:
        print(f"plots: {len(failed)} plot(s) not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
