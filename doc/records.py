#!/usr/bin/env python3
"""Divnotch long records"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-20, 0, 27, 50, 85)
MODEL_RUNS = Path("build/records/model")
MODEL_TABLE = Path("build/records/model_temperature.csv")
IIP3_TABLE = Path("build/records/twotone_tt_codes.csv")
STRESS_TABLE = Path("build/records/stress_ff_cold_codes.csv")
STEP_TABLE = Path("build/records/stress_step.csv")
STABILITY_TABLE = Path("build/records/stability.csv")
STABILITY_TITLE = "Stability over every code pair"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
PAGE = Path("doc/records.rst")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_model(cores, reuse):
    """Fit and run the model at tt at every temperature; signoff's own output is echoed."""
    command = ["signoff", "sim", "-j", str(cores), "signoff/divnotch.toml", "model", "--corner", "tt",
               "--at", "temp=" + ",".join(map(str, TEMPERATURES)), "--out", str(MODEL_RUNS)]
    if reuse:
        print(f"reading the runs already in {MODEL_RUNS}", flush=True)
        return " ".join(command)
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        sys.exit(f"signoff did not start: {error}")
    print(f"signoff exited {done.returncode}", flush=True)
    return " ".join(command)


def read_model(temp):
    """Figures and code table of the model run at one temperature, or the reason it has none."""
    folder = ROOT / MODEL_RUNS / "spec" / "model" / f"tt_temp_{float(temp)}"
    try:
        log = (folder / "command.log").read_text()
        with open(folder / "model_codes.csv", newline="") as stream:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]
    except (OSError, ValueError) as error:
        return None, None, f"failed: {error}"
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in ("error_db", "code", "tilt", "rejection_db") if name not in figures]
    if missing or len(rows) != 16:
        return None, None, f"failed: {len(rows)} codes, figures missing: {', '.join(missing) or 'none'}"
    return figures, rows, "ok"


def read_codes(name):
    """Rows of a record against code, which doc/records_codes.py writes."""
    path = ROOT / name
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        return None, f"not recorded: {error.strerror} ({name})"
    return list(csv.DictReader(lines)), "ok"


def read_step():
    """Rows of the time step check, its verdict lines, and whether it exists."""
    try:
        text = (ROOT / STEP_TABLE).read_text()
    except OSError as error:
        return None, [], f"not recorded: {error.strerror} ({STEP_TABLE})"
    notes = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    return rows, notes, "ok"


def step_section(rows, notes, status):
    """Peak of each stress case against time step and integration method."""
    title = "Time step of the stress bench"
    lines = [title, "~" * len(title), "",
             "Both cases of the stress bench at ff_cold, at the code pair that the trim",
             "picks there, with each time step from 0.125 ps down to 0.015625 ps and",
             "with trap and gear integration, by ``python3 doc/records_step.py``. A",
             "step counts as converged where every halving from it on moves the peak",
             "by at most 20 mV with either method and the two methods agree within",
             "20 mV at each of those steps.", ""]
    if rows is None:
        return lines + [f"The check is {status}.", ""]
    lines += [f"{note}." for note in notes[1:]] + [""]
    return lines + table(["Step (ps)", "Method", "Zero-phase peak (V)", "Aligned peak (V)", "Run"],
                         [[row["step_ps"], row["method"], row["vce_zero_v"] or "none", row["vce_aligned_v"] or "none",
                           row["status"]] for row in rows])


def read_stability():
    """Rows of the stability record by corner, its revision and command, and whether it exists."""
    try:
        text = (ROOT / STABILITY_TABLE).read_text()
    except OSError as error:
        return None, {}, f"not recorded: {error.strerror} ({STABILITY_TABLE})"
    notes = dict(re.findall(r"^# (revision|command|schematic): (.*)$", text, re.M))
    rows = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
    return {row["corner"]: row for row in rows}, notes, "ok"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_page(command, records, iip3_rows, iip3_status, stress_rows, stress_status, step, stability):
    lines = [
        "..",
        "   Generated by make records (doc/records.py); edit that script, not this file.",
        "",
        "Long records",
        "------------",
        "",
        "These records run outside CI. The model records come from the real-number",
        "model, fitted afresh at each temperature from the transistors of the",
        "extracted layout at tt and 1.5 V, by this command:",
        "",
        f"``{command}``",
        "",
        "The model bench takes the tilt step of the trim at each temperature and",
        "simulates every depth code at the picked tilt code on transistors, so each",
        "row gives the model's worst error against them over the 16 depth codes",
        "as well.",
        "",
    ]

    # Picked code at each temperature
    rows = []
    for temp, (figures, codes, status) in records.items():
        if figures is None:
            rows.append([f"{temp} C", "", "", "", "", "", "", status])
            continue
        picked = codes[int(figures["code"])]
        rows.append([f"{temp} C", f"{int(figures['tilt'])}", f"{int(figures['code'])}", f"{picked['model_low_db']:.2f}",
                     f"{picked['model_high_db']:.2f}", f"{figures['rejection_db']:.1f}",
                     f"{figures['error_db']:.3f}", status])
    lines += ["Trimmed model at each temperature", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += table(["Temperature", "Picked tilt code", "Picked depth code", "S21 24.5 GHz (dB)", "S21 36.5 GHz (dB)", "Notch depth (dB)",
                    "Model error (dB)", "Run"], rows)

    # Gain and notch against code
    done = [temp for temp, record in records.items() if record[0] is not None]
    lines += ["Model against code", "~~~~~~~~~~~~~~~~~~", "",
              "Each cell gives S21 at 24.5 and 36.5 GHz and the notch depth below the",
              "weaker band, in dB, at the tilt code picked at that temperature.", ""]
    rows = []
    for code in range(16):
        row = [str(code)]
        for temp in done:
            entry = records[temp][1][code]
            row.append(f"{entry['model_low_db']:.1f} / {entry['model_high_db']:.1f} / {entry['model_notch_db']:.1f}")
        rows.append(row)
    lines += table(["Depth code"] + [f"{temp} C" for temp in done], rows)

    # IIP3 and junction stress against code
    lines += code_section("IIP3 against code", [
        "Two tones at 36.25 and 36.75 GHz, -30 dBm each, on the transistors of the",
        "extracted layout at tt, one run for each depth code in the table at the",
        "tilt code that the trim's first step picks, by",
        "``python3 doc/records_codes.py --codes 0,5,10,15 twotone tt iip3_dbm``",
        "(``signoff sim`` of bench twotone with ``--at code=N``)."], iip3_rows, iip3_status, "iip3_dbm", "IIP3 (dBm)")
    lines += code_section("Stress against code", [
        "Both band-centre tones and the 30 GHz blocker at -10 dBm each from t = 0,",
        "on the transistors of the extracted layout at ff_cold, one run for each",
        "depth code at the tilt code that the trim's first step picks, by",
        "``python3 doc/records_codes.py stress ff_cold vce_max_v``. Each run takes",
        "both cases of the stress bench, the zero-phase case until its peak settles",
        "and the case with the crests lined up at 1.5 ns to 3 ns, and the table",
        "gives the higher peak of the two."], stress_rows, stress_status, "vce_max_v", "Peak collector-emitter voltage (V)")
    lines += step_section(*step)
    lines += stability_section(*stability)
    (ROOT / PAGE).write_text("\n".join(lines))


def code_section(title, text, rows, status, figure, heading):
    """A record against code: its title, how it was run and its table, or why it has none."""
    lines = [title, "~" * len(title), "", *text, ""]
    if rows is None:
        return lines + [f"{title.split()[0]} {status}.", ""]
    return lines + table(["Code", heading, "Device", "Run"],
                         [[row["code"], row[figure] or "none", row.get("device", ""), row["status"]] for row in rows])


def stability_section(rows, notes, status):
    """mu at every code pair and the kick at both end depth codes of every tilt code, at each corner."""
    # Import here, because results imports this module's table
    from results import bound, limits

    bounds = limits()
    lines = [STABILITY_TITLE, "~" * len(STABILITY_TITLE), "",
             "CI judges mu and the kick at every depth code of the tilt code that the",
             "trim picks, and at depth codes 0 and 15 at tilt codes 0 and 7. Those runs",
             "rest on this record, which covers the pairs that CI leaves out. At each",
             "locked corner, on the transistors of the extracted layout, it takes mu,",
             "the lowest Edwards-Sinsky mu from 1 to 100 GHz, at all 128 pairs of tilt",
             "code (0 to 7) and depth code (0 to 15), and kicks the input at depth codes",
             "0 and 15 at every tilt code. The bias of every run is checked before its",
             "figures are taken.", ""]
    if rows is None:
        return lines + [f"Stability {status}.", ""]

    # Name the cells that ran from their schematics, which have no layout
    schematic = notes.get("schematic", "not recorded")
    if schematic != "none":
        lines[-1:-1] = [f"Cells without a layout ran from their schematics: {schematic}."]
    commit, _, tree = notes.get("revision", "not recorded").partition(" ")
    lines += [f"Written at revision ``{commit}``{' ' + tree if tree else ''} by",
              "``python3 doc/records_stability.py``, which runs the bench",
              "``benches/stability.py`` from a copy of signoff/divnotch.toml at one",
              "corner after another:", "",
              f"``{notes.get('command', 'not recorded')}``", ""]

    # Worst figures of each corner, and every corner that has none
    cells, misses, ran, minutes = [], [], 0, 0.0
    for corner in CORNERS:
        row = rows.get(corner)
        if row is None:
            cells.append([corner, "", "", "", "", "", "", "", "failed: the record holds no run at this corner"])
            continue
        minutes += float(row["cpu_min"] or 0)
        if row["status"] != "ok":
            cells.append([corner, "", "", "", "", "", "", "", row["status"]])
            continue
        ran += 1
        cells.append([corner, f"{float(row['mu_min']):.4f}", f"{row['mu_tilt']} / {row['mu_code']}",
                      row["pairs_below_one"], f"{float(row['decay_ratio']):.4g}",
                      f"{row['decay_tilt']} / {row['decay_code']}", f"{float(row['growth_ratio']):.4g}",
                      f"{row['growth_tilt']} / {row['growth_code']}", "ok"])
        for name, figure in (("stability", "mu_min"), ("loop_stability", "decay_ratio"), ("loop_growth", "growth_ratio")):
            limit, value = bounds[name], float(row[figure])
            if not limit.get("min", value) <= value <= limit.get("max", value):
                misses.append(f"{figure} at {corner}")
    lines += table(["Corner", "Lowest mu", "Its pair (tilt / depth)", "Pairs with mu below 1", "Worst decay ratio",
                    "Its pair", "Worst growth ratio", "Its pair", "Run"], cells)

    # Compare with the bounds that CI applies to its own pairs
    if not ran:
        verdict = "No corner finished, so the record judges no pair."
    elif misses:
        verdict = f"Outside them: {', '.join(misses)}."
    elif ran < len(CORNERS):
        verdict = "Every pair meets them at the corners that finished; the others failed as the table says."
    else:
        verdict = "Every pair meets them at every corner."
    lines += [f"CI's bounds are mu {bound(bounds['stability'])}, a decay ratio",
              f"{bound(bounds['loop_stability'])} and a growth ratio {bound(bounds['loop_growth'])}.",
              verdict, f"The record took {minutes:.0f} CPU-minutes, three ngspice runs at a time.", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Model records over temperature and the record page")
    parser.add_argument("-j", "--cores", type=int, default=4, help="cores for signoff (default 4)")
    parser.add_argument("--reuse", action="store_true", help="read the model runs already in build/records/model")
    parser.add_argument("--stability-only", action="store_true",
                        help="rewrite the stability section alone and keep the rest of the page as it stands")
    args = parser.parse_args()

    # Replace the stability section of the page, or add it at the end
    if args.stability_only:
        page = (ROOT / PAGE).read_text()
        start = page.find(f"{STABILITY_TITLE}\n~")
        kept = (page[:start] if start >= 0 else page).rstrip("\n")
        (ROOT / PAGE).write_text(kept + "\n\n" + "\n".join(stability_section(*read_stability())))
        print(f"written the stability section of {PAGE}")
        return

    command = run_model(args.cores, args.reuse)
    records = {temp: read_model(temp) for temp in TEMPERATURES}
    if all(figures is None for figures, _, _ in records.values()):
        sys.exit("no model run finished, so there is no record to write")

    # Keep the model table for other tools
    with open(ROOT / MODEL_TABLE, "w", newline="") as stream:
        stream.write("# Generated by doc/records.py from signoff sim of bench model at tt\n")
        writer = None
        for temp, (_, codes, _) in records.items():
            for row in codes or []:
                if writer is None:
                    writer = csv.DictWriter(stream, ["temp_c", *row])
                    writer.writeheader()
                writer.writerow({"temp_c": temp, **row})
    for temp, (figures, _, status) in records.items():
        summary = f"code {figures['code']:.0f}, notch {figures['rejection_db']:.1f} dB, " \
                  f"error {figures['error_db']:.3f} dB" if figures else status
        print(f"{temp:>4} C: {summary}")

    write_page(command, records, *read_codes(IIP3_TABLE), *read_codes(STRESS_TABLE), read_step(), read_stability())
    print(f"written {MODEL_TABLE} and {PAGE}")


if __name__ == "__main__":
    main()
