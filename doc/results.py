#!/usr/bin/env python3
"""Datasheet results tables"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from records import table as list_table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.netlist import blocks, unextracted  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LIMIT_FILES = ("signoff/divnotch.limits.toml", "signoff/divnotch.toml")
RESULTS_PAGE = "results.rst"
INTERFACE_PAGE = "interface.rst"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Files that make plots writes, which do not count as local changes
GENERATED = ("doc/results.rst", "doc/interface.rst", "doc/plot_*.png", "doc/core_layout.png")

# Rows of the results table: (row name, label, digits); the README rounds as these do
ROWS = (
    ("s21_low", "S21 at 24.5 GHz", 1),
    ("s21_high", "S21 at 36.5 GHz", 1),
    ("imbalance", "Gain imbalance", 2),
    ("rejection", "Rejection ratio", 1),
    ("rejection_30ghz", "Rejection at 30 GHz (stretch)", 1),
    ("nf_low", "NF at 24.5 GHz", 2),
    ("nf_high", "NF at 36.5 GHz", 2),
    ("s11_low", "S11 at 24.5 GHz", 1),
    ("s11_high", "S11 at 36.5 GHz", 1),
    ("stability", "Lowest mu, 1 to 100 GHz, CI's code pairs", 3),
    ("loop_stability", "Kick decay ratio, CI's code pairs", 4),
    ("function", "Transient against AC gain, -40 dBm tones, -25 dBm blocker", 2),
    ("stretch_iip3", "IIP3 at 36.5 GHz (stretch)", 1),
    ("power", "Supply power, code 15", 1),
    ("headroom", "Highest HBT base-collector voltage", 2),
    ("breakdown_ce", "Peak HBT collector-emitter voltage at -10 dBm", 2),
    ("breakdown_cb", "Peak HBT collector-base voltage at -10 dBm", 2),
    ("breakdown_eb", "Peak HBT emitter-base reverse voltage at -10 dBm", 2),
    ("startup", "Start-up supply ratio", 2),
    ("dac_monotonic", "Smallest DAC step, 30 mismatch samples", 2),
    ("model_agreement", "Model against transistors, all 16 depth codes", 3),
    ("model_rejection", "Model rejection at its own picked code", 1),
    ("model_blocker", "Model 30 GHz rejection miss, all 16 depth codes", 2),
)

# Figures of the rf bench at the picked code: (figure, label, unit, digits)
INTERFACE = (
    ("s22_low_db", "S22 at 24.5 GHz", "dB", 1),
    ("s22_high_db", "S22 at 36.5 GHz", "dB", 1),
    ("s12_low_db", "S12 at 24.5 GHz", "dB", 1),
    ("s12_high_db", "S12 at 36.5 GHz", "dB", 1),
    ("supply_ma", "Supply current", "mA", 1),
)


def fail(message):
    sys.exit(f"results: {message}")


def limits():
    """Bounds and units of every row, from the locked limits and the project's rows."""
    found = {}
    for name in LIMIT_FILES:
        with open(ROOT / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                found[row["name"]] = row
    return found


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def margin(row, value):
    """Distance of a value inside the row's nearer bound; negative outside."""
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    return min(room)


def read_values(run):
    """{row: {corner: [values]}} from the run's values.csv; samples gather under their corner."""
    path = run / "spec" / "values.csv"
    values = {}
    try:
        with open(path, newline="") as stream:
            for number, entry in enumerate(csv.DictReader(stream), start=2):
                try:
                    value = float(entry["value"])
                    corner = entry["where"].split()[0]
                    netlist = entry["netlist"]
                except (KeyError, ValueError, IndexError, AttributeError):
                    fail(f"{path}:{number}: cannot read {entry}")
                if netlist not in ("configured", "layout"):
                    fail(f"{path}:{number}: row {entry['row']} ran on the {netlist} netlists, not the extracted layout")
                values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    return values


def check_runs(run):
    """Require every bench run of the amplifier to hold the extracted blocks."""
    folders = sorted(path.parent for path in (run / "spec").glob("*/*/cells.spice"))
    if not folders:
        fail(f"{run / 'spec'} holds no bench runs")
    for folder in folders:
        check_extracted(folder)


def check_extracted(folder):
    """Require every block that a bench ran to be a Magic extraction."""
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if not blocks(text):
        fail(f"{path} holds no blocks")
    drawn = unextracted(text)
    if drawn:
        fail(f"{path}: {drawn[0]} is not an extracted layout")


def rf_figures(run):
    """{corner: {figure: value}} as the rf bench printed them at its picked code."""
    found = {}
    for corner in CORNERS:
        folder = run / "spec" / "rf" / corner
        path = folder / "command.log"
        try:
            text = path.read_text()
        except OSError as error:
            fail(f"cannot read {path}: {error.strerror}")
        check_extracted(folder)

        # Read each figure once, as a finite number
        figures = {}
        for name, value in FIGURE.findall(text):
            if name in figures:
                fail(f"{path} prints {name} twice")
            try:
                figures[name] = float(value)
            except ValueError:
                fail(f"{path}: {name} = {value} is not a number")
            if not math.isfinite(figures[name]):
                fail(f"{path}: {name} is not finite")
        missing = [name for name in ("code", "tilt", *(entry[0] for entry in INTERFACE)) if name not in figures]
        if missing:
            fail(f"{path} gives no {', '.join(missing)}")
        found[corner] = figures
    return found


def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"git {arguments[0]} did not run: {error}")
    if done.returncode:
        fail(f"git {arguments[0]} failed: {done.stderr.strip()}")
    return done.stdout


def revision():
    """Short revision of the work tree, and whether the tree has local changes."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    excluded = [f":(exclude,glob){pattern}" for pattern in GENERATED]
    changed = bool(git("status", "--porcelain", "--", ".", *excluded).strip())
    return commit, changed


def source_line(label, commit, changed):
    tree = " with local changes" if changed else ""
    return [f"Extracted layout of every block. Written by ``make plots`` "
            f"from the run folder ``{label}`` at revision ``{commit}``{tree}.", ""]


def results_table(run, rows, codes, tilts):
    values = read_values(run)
    table = [["Figure", "Limit", *CORNERS], ["Picked tilt code", "", *(tilts[corner] for corner in CORNERS)],
             ["Picked depth code", "", *(codes[corner] for corner in CORNERS)]]
    for name, text, digits in ROWS:
        if name not in rows or name not in values:
            fail(f"row {name} is not in the limits or not in the run")

        # Take each corner's worst sample against the row's bound
        row = rows[name]
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            if not found:
                cells.append("")
                continue
            worst = min(found, key=lambda value: margin(row, value))
            cells.append(f"{worst:.{digits}f}")
        table.append([text, bound(row), *cells])
    return table


def interface_table(figures, codes, tilts):
    table = [["Figure", "Unit", *CORNERS], ["Picked tilt code", "", *(tilts[corner] for corner in CORNERS)],
             ["Picked depth code", "", *(codes[corner] for corner in CORNERS)]]
    for name, text, unit, digits in INTERFACE:
        table.append([text, unit, *(f"{figures[corner][name]:.{digits}f}" for corner in CORNERS)])
    return table


def write(path, generated, lines):
    header = ["..", f"   Generated by make plots (doc/results.py) from {generated}; edit that script, not this file.", ""]
    path.write_text("\n".join(header + lines))
    print(f"results: {path.name} written", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's results tables from one signoff run.")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/divnotch", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the reStructuredText files")
    options = parser.parse_args()
    run = options.run.resolve()
    label = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run

    # Read everything before writing anything
    print(f"results: reading {label}", flush=True)
    check_runs(run)
    figures = rf_figures(run)
    codes = {corner: f"{figures[corner]['code']:g}" for corner in CORNERS}
    tilts = {corner: f"{figures[corner]['tilt']:g}" for corner in CORNERS}
    results = results_table(run, limits(), codes, tilts)
    interface = interface_table(figures, codes, tilts)
    commit, changed = revision()
    print(f"results: revision {commit}" + (" with local changes" if changed else ""), flush=True)

    options.out.mkdir(parents=True, exist_ok=True)
    source = source_line(label, commit, changed)
    write(options.out / RESULTS_PAGE, label, source + list_table(results[0], results[1:]))
    write(options.out / INTERFACE_PAGE, label, source + list_table(interface[0], interface[1:]))


if __name__ == "__main__":
    main()
