"""Loop stability after an input kick.

The command line form reads one transient per trim code from a folder:

    python3 -m measure.kick DIR [--floor VOLTS]

Every code 0 to 15 must have exactly one file DIR/kick_code<N>.txt, written by
wrdata with the time and v(out) in two columns (a wr_vecnames header line is
allowed). The kick time and the settled output come as key=value pairs, either
on a first line of the data file or in a sidecar DIR/kick_code<N>.par, never
both:

    # t_kick=2e-09 v_settled=0.612        (first line of kick_code<N>.txt)
    t_kick=2e-09 v_settled=0.612          (whole content of kick_code<N>.par)

A bench can write the sidecar from ngspice itself, for example with
echo t_kick=2e-09 v_settled=$&vset > kick_code3.par in the control section.

The run prints one line per code and then the worst figures over all codes as
decay_ratio, growth_ratio, decay_code and growth_code. It exits with status 1
when a file is missing, garbled or empty, or a figure cannot be measured.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .checks import finite_array, finite_scalar, matched_pair
from .errors import DataError, MeasureError
from .spice import read_wrdata

NANOSECOND = 1e-9
MINIMUM_SAMPLES = 4
CODES = range(16)
DEFAULT_FLOOR_V = 10e-6


class Ratio(float):
    """A ratio that can carry the reason it was set rather than measured."""

    def __new__(cls, value, reason=None):
        ratio = super().__new__(cls, value)
        ratio.reason = reason
        return ratio


def _trace(t, v):
    time = finite_array("t", t)
    values = finite_array("v", v)
    matched_pair("t", time, "v", values)
    if (np.diff(time) < 0).any():
        raise DataError("t is not sorted")
    return time, values


def _ringing(time, values, t_from, t_to, v_settled):
    if not t_from < t_to:
        raise DataError(f"window start {t_from:g} s is not before its end {t_to:g} s")
    if t_from < time[0] or t_to > time[-1]:
        raise DataError(
            f"window [{t_from:g}, {t_to:g}] s lies outside the data [{time[0]:g}, {time[-1]:g}] s"
        )
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < MINIMUM_SAMPLES:
        raise DataError(
            f"window [{t_from:g}, {t_to:g}] s holds fewer than {MINIMUM_SAMPLES} samples"
        )

    # Add the interpolated edges so that a peak on the boundary is not missed
    edges = np.interp([t_from, t_to], time, values)
    window = np.concatenate((values[inside], edges))
    return float(np.max(np.abs(window - v_settled)))


def ringing(t, v, t_from, t_to, v_settled):
    time, values = _trace(t, v)
    return _ringing(
        time,
        values,
        finite_scalar("t_from", t_from),
        finite_scalar("t_to", t_to),
        finite_scalar("v_settled", v_settled),
    )


def decay_ratio(t, v, t_kick, v_settled):
    """Ringing 0.8 to 1.0 ns after the kick over ringing in the first 0.2 ns."""
    time, values = _trace(t, v)
    t_kick = finite_scalar("t_kick", t_kick)
    v_settled = finite_scalar("v_settled", v_settled)
    first = _ringing(time, values, t_kick, t_kick + 0.2 * NANOSECOND, v_settled)
    later = _ringing(time, values, t_kick + 0.8 * NANOSECOND, t_kick + 1.0 * NANOSECOND, v_settled)
    if first == 0:
        raise DataError("the output does not move in the 0.2 ns after the kick")
    return later / first


def growth_ratio(t, v, t_kick, v_settled, floor_v):
    """Ringing in the last 0.2 ns over ringing 0.8 to 1.0 ns after the kick.

    The run must last at least 3 ns after the kick. When both windows ring less
    than floor_v the ratio is 0 and its reason says so. When only the earlier
    window is below the floor, floor_v stands in for it, so a mode growing out
    of the numerical noise still gives a ratio above 1.
    """
    time, values = _trace(t, v)
    t_kick = finite_scalar("t_kick", t_kick)
    v_settled = finite_scalar("v_settled", v_settled)
    floor_v = finite_scalar("floor_v", floor_v)
    if floor_v <= 0:
        raise DataError(f"floor_v {floor_v:g} V is not positive")
    if t_kick < time[0]:
        raise DataError(f"kick at {t_kick:g} s lies before the data start {time[0]:g} s")
    after = time[-1] - t_kick
    if after < 3 * NANOSECOND * (1 - 1e-9):
        raise DataError(f"the run lasts {after * 1e9:.3f} ns after the kick, at least 3 ns are needed")

    early = _ringing(time, values, t_kick + 0.8 * NANOSECOND, t_kick + 1.0 * NANOSECOND, v_settled)
    late = _ringing(time, values, time[-1] - 0.2 * NANOSECOND, time[-1], v_settled)
    if early < floor_v and late < floor_v:
        return Ratio(0.0, f"both windows ring below the floor of {floor_v:g} V")
    return Ratio(late / max(early, floor_v))


def _parameters(text, source):
    pairs = dict(re.findall(r"(\w+)\s*=\s*(\S+)", text))
    missing = [key for key in ("t_kick", "v_settled") if key not in pairs]
    if missing:
        raise DataError(f"{source} lacks {', '.join(missing)}")
    return (
        finite_scalar(f"t_kick in {source}", pairs["t_kick"]),
        finite_scalar(f"v_settled in {source}", pairs["v_settled"]),
    )


def read_kick(path):
    """Time, output, kick time and settled value of one kick file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise DataError(f"{path} is empty")
    first_line = text.split("\n", 1)[0].strip()
    sidecar = path.with_suffix(".par")

    # Take the kick parameters from the comment line or the sidecar
    if first_line.startswith("#"):
        if sidecar.exists():
            raise DataError(f"{path} has a parameter line and a sidecar {sidecar.name}")
        t_kick, v_settled = _parameters(first_line, path)
    elif sidecar.exists():
        try:
            parameters = sidecar.read_text()
        except OSError as error:
            raise DataError(f"cannot read {sidecar}: {error.strerror}") from None
        t_kick, v_settled = _parameters(parameters, sidecar)
    else:
        raise DataError(f"{path} has neither a parameter line nor a sidecar {sidecar.name}")

    data = read_wrdata(path, columns=2)
    return data[:, 0], data[:, 1], t_kick, v_settled


def kick_files(folder, codes=CODES):
    """Map every trim code to its kick file, requiring the given codes (0 to 15) exactly once."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder} is not a folder")
    files = {}
    for path in sorted(folder.glob("kick_code*.txt")):
        match = re.fullmatch(r"kick_code(\d+)\.txt", path.name)
        if not match:
            raise DataError(f"cannot read a trim code from {path.name}")
        code = int(match.group(1))
        if code in files:
            raise DataError(f"code {code} has two files, {files[code].name} and {path.name}")
        files[code] = path
    missing = [code for code in codes if code not in files]
    extra = sorted(set(files) - set(codes))
    if missing:
        raise DataError(f"no kick file for codes {missing} in {folder}")
    if extra:
        raise DataError(f"kick files for unknown codes {extra} in {folder}")
    return files


def judge(folder, codes=CODES, floor_v=DEFAULT_FLOOR_V):
    """[(code, decay ratio, growth ratio)] of the kick files of the given codes in one folder."""
    results = []
    for code, path in sorted(kick_files(folder, codes).items()):
        time, values, t_kick, v_settled = read_kick(path)
        decay = decay_ratio(time, values, t_kick, v_settled)
        growth = growth_ratio(time, values, t_kick, v_settled, floor_v)
        note = f" ({growth.reason})" if growth.reason else ""
        print(f"code {code:2d}: decay {decay:.4g} growth {growth:.4g}{note}", flush=True)
        results.append((code, decay, growth))
    return results


def worst(results):
    """(worst decay, its run, worst growth, its run) of [(run, decay, growth)], the lower run on a tie.

    A run is a code or a tuple of codes, such as (tilt code, depth code)."""
    if not results:
        raise DataError("no kick results given")
    decay_run, worst_decay, _ = max(results, key=lambda result: (result[1], _negated(result[0])))
    growth_run, _, worst_growth = max(results, key=lambda result: (result[2], _negated(result[0])))
    return worst_decay, decay_run, worst_growth, growth_run


def _negated(run):
    return tuple(-code for code in run) if isinstance(run, tuple) else -run


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.kick", description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--floor", type=float, default=DEFAULT_FLOOR_V, help="numerical floor in volts")
    parser.add_argument("--code", type=int, choices=CODES, help="the one code run (default: every code)")
    options = parser.parse_args(arguments)

    try:
        results = judge(options.folder, CODES if options.code is None else [options.code], options.floor)
        worst_decay, decay_code, worst_growth, growth_code = worst(results)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the worst code, the lower one on a tie
    print(f"decay_ratio = {worst_decay:.6g}")
    print(f"growth_ratio = {worst_growth:.6g}")
    print(f"decay_code = {decay_code}")
    print(f"growth_code = {growth_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
