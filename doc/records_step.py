#!/usr/bin/env python3
"""Time step check of the stress bench"""

import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

STEPS_S = (0.125e-12, 0.0625e-12, 0.03125e-12, 0.015625e-12)
AGREE_V = 0.020
METHODS = ("gear", "trap")
RUNS = Path("build/records/stress_step")
TRIM_RUNS = Path("build/records/stress_step_trim")
TABLE = Path("build/records/stress_step.csv")
SUMMARY = re.compile(r"^stress (\S+) (.*): (.*)$", re.M)


def echoed(command):
    """Run a command from the project's root, echoing its output, and return that output."""
    print("$ " + " ".join(command), flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        sys.exit(f"{command[0]} did not start: {error}")
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    process.wait()
    return "".join(lines)


def picked_pair(text, corner):
    """(depth code, tilt code) that the rf bench's line for the corner reports, or None."""
    match = re.search(rf"^rf {corner}: code=(\d+), tilt=(\d+),", text, re.M)
    return None if match is None else (int(match.group(1)), int(match.group(2)))


def sweep(corner, code, tilt, cores):
    """Run the stress bench at every step with both methods, echoing signoff's output, and return that output."""
    command = ["signoff", "sim", "-j", str(cores), "signoff/divnotch.toml", "stress", "--corner", corner,
               "--at", f"code={code}", "--at", f"tilt={tilt}",
               "--at", "step=" + ",".join(f"{step:g}" for step in STEPS_S),
               "--at", "trap=0,1", "--out", str(RUNS)]
    return echoed(command)


def peaks(text, corner):
    """{(step, method): {case: peak} or the reason it has none} from signoff's line for each run."""
    found = {}
    for at, point, summary in SUMMARY.findall(text):
        if at != corner:
            continue
        settings = dict(word.split("=", 1) for word in point.split() if "=" in word)
        try:
            key = (float(settings["step"]), "trap" if float(settings["trap"]) else "gear")
        except (KeyError, ValueError):
            continue
        figures = dict(word.split("=", 1) for word in summary.split(", ") if "=" in word)
        try:
            found[key] = {case: float(figures[f"vce_{case}_v"]) for case in stress.CRESTS_S}
        except (KeyError, ValueError):
            found[key] = f"failed: {summary}"
    return found


def converged_step(found, case):
    """Largest step from which every halving moves the peak by at most AGREE_V with each method, and trap
    and gear agree within AGREE_V at every step from there on; None where no step in the list qualifies."""
    def value(step, method):
        entry = found.get((step, method))
        return entry[case] if isinstance(entry, dict) else None

    chosen = None
    for index in range(len(STEPS_S) - 2, -1, -1):
        coarse, fine = STEPS_S[index], STEPS_S[index + 1]
        values = [value(step, method) for step in (coarse, fine) for method in METHODS]
        if None in values:
            break
        halvings = all(abs(value(coarse, method) - value(fine, method)) <= AGREE_V for method in METHODS)
        methods = all(abs(value(step, "trap") - value(step, "gear")) <= AGREE_V for step in (coarse, fine))
        if not (halvings and methods):
            break
        chosen = coarse
    return chosen


def main():
    parser = argparse.ArgumentParser(description="Peak collector-emitter voltage of the stress bench against "
                                                 "time step and integration method")
    parser.add_argument("--corner", default="ff_cold", help="corner (default ff_cold)")
    parser.add_argument("-j", "--cores", type=int, default=8, help="cores for signoff (default 8)")
    args = parser.parse_args()

    # Remove the old table first, so a check that cannot run leaves none behind
    (ROOT / TABLE).unlink(missing_ok=True)
    start = time.monotonic()

    # Take the pair that the trim picks at the corner from the rf bench, then hold it for every run
    pair = picked_pair(echoed(["signoff", "sim", "signoff/divnotch.toml", "rf", "--corner", args.corner,
                               "--out", str(TRIM_RUNS)]), args.corner)
    if pair is None:
        sys.exit(f"the rf bench reported no picked pair at {args.corner} (see the output above)")
    args.code, args.tilt = pair
    text = sweep(args.corner, args.code, args.tilt, args.cores)
    minutes = (time.monotonic() - start) / 60
    found = peaks(text, args.corner)
    if not found:
        sys.exit("signoff reported no stress run, so the check did not run (see the output above)")

    # Record every run asked for, failed or missing ones too
    rows = []
    for step in STEPS_S:
        for method in METHODS:
            entry = found.get((step, method), "failed: signoff reported no run")
            cells = [f"{entry[case]:.4f}" if isinstance(entry, dict) else "" for case in stress.CRESTS_S]
            rows.append([f"{step * 1e12:g}", method, *cells, "ok" if isinstance(entry, dict) else entry])
    choices = {case: converged_step(found, case) for case in stress.CRESTS_S}
    with open(ROOT / TABLE, "w", newline="") as stream:
        stream.write(f"# Generated by doc/records_step.py from signoff sim of bench stress at {args.corner}, "
                     f"tilt code {args.tilt}, depth code {args.code}; runs in {RUNS}\n")
        for case, step in choices.items():
            verdict = "converged at no step" if step is None else f"converged from {step * 1e12:g} ps"
            stream.write(f"# The {case} case {verdict}, and the bench takes {stress.STEP_S * 1e12:g} ps\n")
        writer = csv.writer(stream)
        writer.writerow(["step_ps", "method", *(f"vce_{case}_v" for case in stress.CRESTS_S), "status"])
        writer.writerows(rows)

    print(f"\nstress at {args.corner}, {len(rows)} runs in {minutes:.1f} min; written to {TABLE}")
    for row in rows:
        print("  ".join(f"{cell:>8}" for cell in row))
    for case, step in choices.items():
        if step is None:
            print(f"{case}: no step of {', '.join(f'{s * 1e12:g}' for s in STEPS_S)} ps converged; "
                  f"the bench takes {stress.STEP_S * 1e12:g} ps")
        else:
            print(f"{case}: converged from {step * 1e12:g} ps; the bench takes {stress.STEP_S * 1e12:g} ps")

    # A run that failed leaves the check undecided
    if any(row[-1] != "ok" for row in rows):
        sys.exit(f"{sum(row[-1] != 'ok' for row in rows)} of {len(rows)} runs failed")


if __name__ == "__main__":
    main()
