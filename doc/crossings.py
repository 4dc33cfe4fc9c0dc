#!/usr/bin/env python3
"""Corner crossings"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from results import bound, check_runs, fail, margin, read_values, revision

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/cross")
PAGE = Path("doc/crossing_results.rst")
AMPLIFIER = "divnotch"
AMPLIFIER_BENCHES = ("rf", "tran", "dac")
BLOCK_BENCHES = {"lna_reference": "ref", "lna_dac": "dac_alone", "lna_input": "input", "lna_second": "second",
                 "lna_buffer": "buffer", "lna_tilt": "tilt"}

# Crossings of the supply, temperature and corner-model ranges that no locked corner covers
CROSSINGS = {
    "slow_cold_high": ("Slow transistors at the highest supply and coldest",
                       {"process": "ss", "vdd": 1.6, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}),
    "slow_hot_high": ("Slow transistors at the highest supply and hottest",
                      {"process": "ss", "vdd": 1.6, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"}),
    "fast_hot_low": ("Fast transistors at the lowest supply and hottest",
                     {"process": "ff", "vdd": 1.4, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"}),
    "fast_passives_slow": ("Fast transistors with slow passives",
                           {"process": "ff", "vdd": 1.6, "temp": -20, "hbt": "bcs", "res": "wcs", "cap": "wcs"}),
    "slow_passives_fast": ("Slow transistors with fast passives",
                           {"process": "ss", "vdd": 1.4, "temp": 85, "hbt": "wcs", "res": "bcs", "cap": "bcs"}),
    "fast_res_slow_cap_fast": ("Fast transistors with slow resistors and fast MIM capacitors, the follower's lowest current",
                               {"process": "ff", "vdd": 1.6, "temp": -20, "hbt": "bcs", "res": "wcs", "cap": "bcs"}),
}

# Each HBT corner with each MIM corner, with typical resistors
GRID_POINTS = {
    "slow_cold": ("Slow transistors and HBTs at 1.4 V and -20 C", {"process": "ss", "vdd": 1.4, "temp": -20, "hbt": "wcs"}),
    "slow_hot": ("Slow transistors and HBTs at 1.4 V and 85 C", {"process": "ss", "vdd": 1.4, "temp": 85, "hbt": "wcs"}),
    "fast_cold": ("Fast transistors and HBTs at 1.6 V and -20 C", {"process": "ff", "vdd": 1.6, "temp": -20, "hbt": "bcs"}),
    "typical_cold": ("Typical transistors and HBTs at 1.5 V and -20 C", {"process": "tt", "vdd": 1.5, "temp": -20}),
    "typical_hot": ("Typical transistors and HBTs at 1.5 V and 85 C", {"process": "tt", "vdd": 1.5, "temp": 85}),
}
MIM_CORNERS = {"mim_wcs": {"cap": "wcs"}, "mim_typ": {}, "mim_bcs": {"cap": "bcs"}}
GRID = {f"{point}_{mim}": (f"{comment}, {mim.replace('_', ' ')}", {**corner, **extra})
        for point, (comment, corner) in GRID_POINTS.items() for mim, extra in MIM_CORNERS.items()}

# The kick runs at the picked codes where the HBTs are fast or typical
KICK_GRID = [name for name in GRID if name.startswith(("fast_", "typical_"))]

# Stress runs where the HBTs are fast, and at the low supply with wcs MIM and bcs resistors, where Q3
# peaked above ff_cold with the tilt bank at code 7
STRESS_EXTRA = {
    "fast_cold_low_mim_wcs": ("Fast transistors and HBTs at 1.4 V and -20 C, mim wcs, resistors bcs",
                              {"process": "ff", "vdd": 1.4, "temp": -20, "hbt": "bcs", "res": "bcs", "cap": "wcs"}),
}
STRESS_GRID = [name for name in GRID if name.startswith("fast_")] + list(STRESS_EXTRA)


def corner_lines(corners):
    lines = []
    for name, (comment, corner) in corners.items():
        lines += [f"# {comment}", "[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()] + [""]
    return lines


def write_configs():
    """The amplifier's configuration with every crossing and grid corner, and each block's with the crossings."""
    folder = ROOT / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    amplifier = [f'include = ["signoff/{AMPLIFIER}.toml"]', ""] + corner_lines({**CROSSINGS, **GRID, **STRESS_EXTRA})
    (folder / f"{AMPLIFIER}.toml").write_text("\n".join(amplifier))
    for block in BLOCK_BENCHES:
        (folder / f"{block}.toml").write_text("\n".join([f'include = ["signoff/{block}.toml"]', ""]
                                                         + corner_lines(CROSSINGS)))


def sim(config, benches, corners, out, cores, extra=()):
    """One signoff sim call; its exit status is reported, and a run that failed shows as not run."""
    command = ["signoff", "sim", "-j", str(cores), str(FOLDER / f"{config}.toml"), *benches,
               "--corner", ",".join(corners), *extra, "--out", str(FOLDER / out)]
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        fail(f"signoff did not start: {error}")
    (ROOT / FOLDER / f"{out.replace('/', '_')}.log").write_text(done.stdout + done.stderr)
    print(f"signoff exited {done.returncode} for {' '.join(benches)} in {out}", flush=True)
    return " ".join(command)


def picked_code(corner):
    """The code that the rf bench picked at a grid corner, or None where it printed none."""
    found = printed(FOLDER / "grid" / "spec" / "rf" / corner, "code")
    return None if found is None else int(found)


def run_all(cores):
    commands = [sim(AMPLIFIER, AMPLIFIER_BENCHES, CROSSINGS, "run", cores, ["--samples", "0"])]
    for block, bench in BLOCK_BENCHES.items():
        commands.append(sim(block, [bench], CROSSINGS, block, cores))
    commands.append(sim(AMPLIFIER, ["rf"], GRID, "grid", cores))

    # Kick each fast and typical grid corner at its picked depth code, one ngspice run each; the
    # kick bench takes the tilt step itself, which gives the tilt code that rf picked
    jobs = []
    for corner in KICK_GRID:
        code = picked_code(corner)
        if code is None:
            print(f"kick at {corner} not run: rf picked no code there", flush=True)
            continue
        jobs.append((AMPLIFIER, ["kick"], [corner], f"kick/{corner}", 1, ["--at", f"code={code}"]))

    # Drive each stress corner at full swing; the bench runs its own trim and three depth codes
    jobs += [(AMPLIFIER, ["stress"], [corner], f"stress/{corner}", 1) for corner in STRESS_GRID]
    with ThreadPoolExecutor(max_workers=cores) as pool:
        commands += list(pool.map(lambda job: sim(*job), jobs))
    return commands


def rows_of(config, seen=None):
    """Every [[spec]] row of a configuration and the files it includes."""
    seen = set() if seen is None else seen
    if config in seen:
        return {}
    seen.add(config)
    try:
        with open(ROOT / config, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {config}: {error}")
    found = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found.update(rows_of(name, seen))
    for row in data.get("spec", []):
        found[row["name"]] = row
    return found


def printed(folder, figure):
    """A figure as one run's log printed it, or None where the run printed none."""
    for log in ("command.log", "run.log"):
        try:
            text = (ROOT / folder / log).read_text()
        except OSError:
            continue
        match = re.search(rf"^{figure} = (\S+)$", text, re.M)
        if match:
            return float(match.group(1))
    return None


def run_folders(out, bench, corner):
    """The run folders of one bench at one corner, with or without a code."""
    base = ROOT / FOLDER / out / "spec" / bench
    return [path.relative_to(ROOT) for path in sorted(base.glob(f"{corner}*")) if path.is_dir()
            and (path.name == corner or path.name.startswith(f"{corner}_code_"))]


def entries_of(out, rows, benches, corners):
    """[(corner, row, value or None)] of the given benches and corners in one run folder.

    signoff leaves a row out of values.csv when one of its runs failed, so the
    figures of the runs that finished are read from their own logs, and a run
    that printed nothing gives None.
    """
    found = {}
    if (ROOT / FOLDER / out / "spec" / "values.csv").exists():
        for name, where in read_values(ROOT / FOLDER / out).items():
            for corner, values in where.items():
                found[(corner, name)] = values
    entries = []
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        if bench not in benches or row.get("samples"):
            continue
        for corner in corners:
            values = found.get((corner, name))
            if not values:
                folders = run_folders(out, bench, corner)
                values = [printed(folder, figure) for folder in folders] or [None]
            entries += [(corner, name, value) for value in values]
    return entries


def write_page(commands, entries, rows):
    commit, changed = revision()
    tree = " with local changes" if changed else ""
    lines = ["..", "   Generated by doc/crossings.py; edit that script, not this file.", "",
             "Extracted layout of every block. Written by",
             f"``python3 doc/crossings.py`` at revision ``{commit}``{tree}",
             "from these runs:", ""]
    lines += [f"- ``{command}``" for command in commands] + [""]
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 14 18 10 18 10", "",
              "   * - Corner", "     - Row", "     - Figure", "     - Limit", "     - Verdict"]
    misses = []
    for corner in [*CROSSINGS, *GRID, *STRESS_EXTRA]:
        for where, name, value in sorted((entry for entry in entries if entry[0] == corner), key=lambda entry: entry[1]):
            row = rows[name]
            unit = f" {row['unit']}" if row.get("unit") else ""
            if value is None:
                verdict, text = "not run", "none"
                misses.append((corner, name, value))
            else:
                verdict, text = ("met" if margin(row, value) >= 0 else "missed"), f"{value:.4g}{unit}"
            if row.get("stretch"):
                verdict += " (stretch)"
            elif verdict == "missed":
                misses.append((corner, name, value))
            lines += [f"   * - {corner}", f"     - {name}", f"     - {text}",
                      f"     - {bound(row)}", f"     - {verdict}"]
    (ROOT / PAGE).write_text("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser(description="Block benches, rf, tran and dac at the crossings; rf, kick and stress over the grid")
    parser.add_argument("-j", "--cores", type=int, default=3, help="cores for signoff (default 3)")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/cross")
    args = parser.parse_args()

    # Run every bench, or read an earlier run
    write_configs()
    if args.reuse:
        print(f"reading the runs already in {FOLDER}", flush=True)
        commands = [line.strip() for line in (ROOT / FOLDER / "commands.txt").read_text().splitlines()]
    else:
        start = time.monotonic()
        commands = run_all(args.cores)
        (ROOT / FOLDER / "commands.txt").write_text("\n".join(commands) + "\n")
        print(f"crossings run in {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # Require the drawn blocks extracted in every run folder
    for out in ["run", "grid", *(f"kick/{corner}" for corner in KICK_GRID),
                *(f"stress/{corner}" for corner in STRESS_GRID)]:
        check_runs(ROOT / FOLDER / out)

    # Gather the rows of every run
    amplifier_rows = rows_of(f"signoff/{AMPLIFIER}.toml")
    rows = dict(amplifier_rows)
    entries = entries_of("run", amplifier_rows, AMPLIFIER_BENCHES, CROSSINGS)
    for block, bench in BLOCK_BENCHES.items():
        block_rows = rows_of(f"signoff/{block}.toml")
        rows.update(block_rows)
        entries += entries_of(block, block_rows, [bench], CROSSINGS)
    entries += entries_of("grid", amplifier_rows, ["rf"], GRID)
    for corner in KICK_GRID:
        entries += entries_of(f"kick/{corner}", amplifier_rows, ["kick"], [corner])
    for corner in STRESS_GRID:
        entries += entries_of(f"stress/{corner}", amplifier_rows, ["stress"], [corner])

    misses = write_page(commands, entries, rows)
    print(f"written {PAGE}")
    for corner, name, value in misses:
        print(f"missed: {name} at {corner}, " + ("not run" if value is None else f"{value:.4g}"))


if __name__ == "__main__":
    sys.exit(main())
