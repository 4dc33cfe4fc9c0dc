"""Trim code selection."""

from .checks import finite_scalar
from .errors import DataError

KEYS = ("code", "s21_low_db", "s21_high_db", "rejection_db")


def _check_rows(rows):
    if not rows:
        raise DataError("no trim rows given")
    checked = []
    for position, row in enumerate(rows):
        missing = [key for key in KEYS if key not in row]
        if missing:
            raise DataError(f"trim row {position} lacks {', '.join(missing)}")
        code = row["code"]
        if isinstance(code, bool) or not isinstance(code, int):
            if isinstance(code, float) and code.is_integer():
                code = int(code)
            else:
                raise DataError(f"trim row {position} has code {code!r}, not an integer")
        values = {key: finite_scalar(f"{key} of code {code}", row[key]) for key in KEYS[1:]}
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


def pick_code(rows, imbalance_max_db=2.0, gain_min_db=13.0):
    """Pick the trim code, returning (code, qualified)."""
    imbalance_max_db = finite_scalar("imbalance_max_db", imbalance_max_db)
    gain_min_db = finite_scalar("gain_min_db", gain_min_db)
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
        return best["code"], True

    # Fall back to the best balanced code
    best = min(table, key=lambda row: (row["imbalance_db"], row["code"]))
    return best["code"], False
