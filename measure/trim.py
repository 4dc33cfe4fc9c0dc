"""Trim code selection."""

from .checks import finite_scalar
from .errors import DataError

KEYS = ("code", "s21_low_db", "s21_high_db", "rejection_db")
TILT_KEYS = ("code", "s21_low_db", "s21_high_db")
QUALIFIED = "qualified"
FALLBACK_STEPS = {
    "rejection": "no code qualifies, so the best balance of the codes with both gains and the rejection",
    "gain": "no code qualifies or has the rejection, so the best balance of the codes with both gains",
    "highest_gain": "no code has the gain in both bands, so the highest lower band-centre gain",
}


def _check_rows(rows, keys=KEYS):
    if not rows:
        raise DataError("no trim rows given")
    checked = []
    for position, row in enumerate(rows):
        missing = [key for key in keys if key not in row]
        if missing:
            raise DataError(f"trim row {position} lacks {', '.join(missing)}")
        code = row["code"]
        if isinstance(code, bool) or not isinstance(code, int):
            if isinstance(code, float) and code.is_integer():
                code = int(code)
            else:
                raise DataError(f"trim row {position} has code {code!r}, not an integer")
        values = {key: finite_scalar(f"{key} of code {code}", row[key]) for key in keys[1:]}
        checked.append({"code": code, **values})

    # Require every code from 0 up exactly once
    codes = sorted(row["code"] for row in checked)
    duplicates = sorted({code for code in codes if codes.count(code) > 1})
    if duplicates:
        raise DataError(f"trim codes {duplicates} appear more than once")
    missing = sorted(set(range(len(codes))) - set(codes))
    if missing:
        raise DataError(f"trim codes {missing} are missing (codes must run from 0 to {len(codes) - 1})")
    return sorted(checked, key=lambda row: row["code"])


def pick_tilt(rows):
    """Pick the tilt code: the smallest imbalance between the band centres, the lower code on a tie.

    The rows come from the tilt step, at the middle depth code."""
    table = _check_rows(rows, TILT_KEYS)
    best = min(table, key=lambda row: (abs(row["s21_low_db"] - row["s21_high_db"]), row["code"]))
    return best["code"]


def pick_code(rows, imbalance_max_db=2.0, gain_min_db=13.0, rejection_min_db=15.0):
    """Pick the trim code, returning (code, step), where step names the rule that chose it."""
    imbalance_max_db = finite_scalar("imbalance_max_db", imbalance_max_db)
    gain_min_db = finite_scalar("gain_min_db", gain_min_db)
    rejection_min_db = finite_scalar("rejection_min_db", rejection_min_db)
    table = _check_rows(rows)
    for row in table:
        row["imbalance_db"] = abs(row["s21_low_db"] - row["s21_high_db"])
        row["gain_db"] = min(row["s21_low_db"], row["s21_high_db"])

    # Take the deepest notch among codes that meet balance and gain
    qualified = [
        row
        for row in table
        if row["imbalance_db"] <= imbalance_max_db and row["gain_db"] >= gain_min_db
    ]
    if qualified:
        best = max(qualified, key=lambda row: (row["rejection_db"], -row["code"]))
        return best["code"], QUALIFIED

    # Keep gain first, then the notch, then take the best balance
    with_gain = [row for row in table if row["gain_db"] >= gain_min_db]
    if not with_gain:
        best = max(table, key=lambda row: (row["gain_db"], -row["code"]))
        return best["code"], "highest_gain"
    with_notch = [row for row in with_gain if row["rejection_db"] >= rejection_min_db]
    candidates, step = (with_notch, "rejection") if with_notch else (with_gain, "gain")
    best = min(candidates, key=lambda row: (row["imbalance_db"], row["code"]))
    return best["code"], step


def describe(step):
    """Words for the report on how a code was picked."""
    if step == QUALIFIED:
        return ""
    if step not in FALLBACK_STEPS:
        raise DataError(f"unknown trim step {step!r}")
    return f" ({FALLBACK_STEPS[step]})"
