"""ngspice runs and wrdata files."""

import os
import re
import signal
import subprocess
from pathlib import Path

import numpy as np

from .errors import DataError, SimulationError

# ngspice 45 exits 0 after most of these, so the log is the only witness
ERROR_PATTERNS = [
    re.compile(pattern)
    for pattern in (
        r"^Error",
        r"^ERROR",
        r"^error:",
        r"^Fatal",
        r"Timestep too small",
        r"simulation\(s\) aborted",
        r"no such command",
        r"Unable to open input file",
        r"\bmeas(ure)?\b.*\bfailed\b",
        r"could not find a valid modelname",
        r"Could not find include file",
        r"Simulation interrupted due to error",
        r"Nodeset on non-existent node",
    )
]


def error_lines(text):
    """Lines of an ngspice log or console output that report a failure."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if any(pattern.search(stripped) for pattern in ERROR_PATTERNS):
            found.append(stripped)
    return found


def run(deck, log, cwd=None, timeout_s=1800):
    deck = Path(deck)
    log = Path(log)
    folder = Path(cwd) if cwd is not None else Path.cwd()
    if not (folder / deck).is_file():
        raise SimulationError(f"deck {folder / deck} does not exist")

    # Remove a stale log so that an old one is never read back
    log_path = folder / log
    log_path.unlink(missing_ok=True)

    # Run in its own process group so that a time-out stops every child
    command = ["ngspice", "-b", str(deck), "-o", str(log)]
    try:
        process = subprocess.Popen(
            command,
            cwd=cwd,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            start_new_session=True,
        )
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from None
    try:
        console, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise SimulationError(f"ngspice on {deck} did not finish within {timeout_s} s") from None

    # Read the log and look for failures in it and on the console
    try:
        log_text = log_path.read_text(errors="replace")
    except OSError:
        log_text = ""
    failures = error_lines(log_text) + error_lines(console)
    if process.returncode != 0 or failures or not log_text:
        reason = f"exit code {process.returncode}" if process.returncode else "errors logged"
        if not log_text:
            reason = f"no log written ({reason})"
        detail = "\n".join(failures[:10]) or console.strip()[-2000:]
        raise SimulationError(f"ngspice on {deck} failed, {reason}, see {log_path}:\n{detail}")
    return log_text


def _parse_row(path, number, tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise DataError(f"{path}:{number}: cannot parse {' '.join(tokens)!r}") from None


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata file into a 2-D float array.

    ngspice 45 writes one row per point, each value as %15.8e after a space.
    A complex vector takes two columns (real, imaginary). Unless wr_singlescale
    is set, the scale column is repeated in front of every vector, and with
    wr_vecnames the first line holds the names (a complex name twice). Leading
    lines starting with '#' are skipped, so a bench can add its own notes.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    header_allowed = True
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if header_allowed and tokens[0].startswith("#"):
            continue

        # Accept one line of vector names before the data
        if header_allowed:
            header_allowed = False
            if not any(_is_number(token) for token in tokens):
                continue
        rows.append(_parse_row(path, number, tokens))

    if not rows:
        raise DataError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if len(widths) > 1:
        first = len(rows[0])
        index = next(i for i, row in enumerate(rows) if len(row) != first)
        raise DataError(f"{path}: data row {index + 1} has {len(rows[index])} columns, row 1 has {first}")
    width = widths.pop()
    if columns is not None and width != columns:
        raise DataError(f"{path} has {width} columns, {columns} expected")

    data = np.array(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise DataError(f"{path}: data row {row + 1} column {column + 1} is {data[row, column]}")
    return data


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
