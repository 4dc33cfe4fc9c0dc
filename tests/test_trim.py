"""Trim code selection."""

import csv

import pytest

from measure import DataError
from measure.trim import describe, pick_code, pick_tilt


def row(code, low, high, rejection):
    return {"code": code, "s21_low_db": low, "s21_high_db": high, "rejection_db": rejection}


def read_case(path):
    with open(path, newline="") as table:
        return [
            {key: int(value) if key == "code" else float(value) for key, value in entry.items()}
            for entry in csv.DictReader(table)
        ]


def test_high_band_gain_decides(cases):
    # Code 1 meets 13 dB at 24.5 GHz and has the deepest notch, but its
    # 36.5 GHz gain of 11.6 dB is too low, so code 2 (13.8/13.1 dB) is taken
    rows = read_case(cases / "trim_high_band_gain.csv")
    assert len(rows) == 4
    assert pick_code(rows) == (2, "qualified")
    assert pick_code(rows[::-1]) == (2, "qualified")
    naive = max((entry for entry in rows if entry["s21_low_db"] >= 13), key=lambda entry: entry["rejection_db"])
    assert naive["code"] == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_deepest_qualified_notch(reverse):
    rows = [row(0, 14.0, 13.5, 20.0), row(1, 14.0, 13.5, 25.0), row(2, 15.0, 14.0, 22.0), row(3, 16.0, 13.0, 40.0)]
    rows = rows[::-1] if reverse else rows
    assert pick_code(rows) == (1, "qualified")


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_takes_lower_code(reverse):
    rows = [row(0, 13.0, 16.0, 50.0), row(1, 14.0, 13.5, 25.0), row(2, 14.5, 14.0, 25.0), row(3, 14.0, 13.0, 24.0)]
    rows = rows[::-1] if reverse else rows
    assert pick_code(rows) == (1, "qualified")


def test_limits_are_inclusive():
    rows = [row(0, 15.0, 13.0, 30.0), row(1, 14.0, 14.0, 20.0)]
    assert pick_code(rows) == (0, "qualified")
    assert pick_code(rows, imbalance_max_db=1.99) == (1, "qualified")
    assert pick_code([row(0, 13.0, 13.5, 30.0), row(1, 14.0, 14.0, 20.0)]) == (0, "qualified")
    assert pick_code([row(0, 12.99, 13.5, 30.0), row(1, 14.0, 14.0, 20.0)]) == (1, "qualified")


def test_tilted_table_keeps_gain(cases):
    # Every code tilts 1.9 to 3.2 dB to the low band, so none qualifies. The best
    # balance alone would take code 0 (11.4/9.5 dB); the codes with both gains at
    # 13 dB and 15 dB of rejection are 7 to 13, and 7 is the best balanced of them
    rows = read_case(cases / "trim_tilted.csv")
    assert len(rows) == 16
    assert pick_code(rows) == (7, "rejection")
    assert pick_code(rows[::-1]) == (7, "rejection")
    assert min(rows, key=lambda entry: abs(entry["s21_low_db"] - entry["s21_high_db"]))["code"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_before_rejection(reverse):
    # Code 1 has the rejection but not the gain; codes 2 and 3 have the gain and no rejection
    rows = [row(0, 10.0, 14.0, 30.0), row(1, 12.0, 11.0, 25.0), row(2, 16.0, 13.5, 12.0), row(3, 17.0, 13.2, 14.0)]
    rows = rows[::-1] if reverse else rows
    assert pick_code(rows) == (2, "gain")


@pytest.mark.parametrize("reverse", [False, True])
def test_rejection_before_balance(reverse):
    rows = [row(0, 16.0, 13.5, 14.9), row(1, 17.0, 13.0, 15.0), row(2, 18.0, 13.2, 40.0), row(3, 12.0, 12.5, 50.0)]
    rows = rows[::-1] if reverse else rows
    assert pick_code(rows) == (1, "rejection")


@pytest.mark.parametrize("reverse", [False, True])
def test_no_gain_takes_highest_lower_gain(reverse):
    rows = [row(0, 10.0, 14.0, 30.0), row(1, 12.0, 11.0, 25.0), row(2, 14.0, 11.5, 35.0), row(3, 12.5, 9.0, 20.0)]
    rows = rows[::-1] if reverse else rows
    assert pick_code(rows) == (2, "highest_gain")


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_ties_take_lower_code(reverse):
    rows = [row(0, 10.0, 12.0, 30.0), row(1, 12.0, 11.0, 25.0), row(2, 11.0, 12.0, 35.0), row(3, 16.0, 13.0, 20.0),
            row(4, 13.0, 16.0, 20.0)]
    rows = rows[::-1] if reverse else rows
    assert pick_code(rows) == (3, "rejection")
    low_gain = [row(0, 10.0, 12.0, 30.0), row(1, 11.0, 12.0, 25.0), row(2, 12.0, 11.0, 35.0)]
    assert pick_code(low_gain[::-1] if reverse else low_gain) == (1, "highest_gain")


def test_steps_are_described():
    assert describe("qualified") == ""
    assert "highest lower band-centre gain" in describe("highest_gain")
    with pytest.raises(DataError, match="unknown trim step"):
        describe("smallest")


def test_float_codes_accepted():
    assert pick_code([row(0.0, 14.0, 14.0, 20.0), row(1.0, 14.0, 14.0, 21.0)]) == (1, "qualified")


@pytest.mark.parametrize(
    "rows, message",
    [
        ([], "no trim rows"),
        ([row(0, 14, 14, 20), row(0, 14, 14, 21)], "more than once"),
        ([row(0, 14, 14, 20), row(2, 14, 14, 21)], "missing"),
        ([row(1, 14, 14, 20), row(2, 14, 14, 21)], "missing"),
        ([row(0, 14, 14, 20), {"code": 1, "s21_low_db": 14, "s21_high_db": 14}], "lacks rejection_db"),
        ([row(0, 14, float("nan"), 20)], "not finite"),
        ([row(0, 14, 14, "deep")], "not a number"),
        ([row(0.5, 14, 14, 20)], "not an integer"),
        ([row("0", 14, 14, 20)], "not an integer"),
    ],
)
def test_bad_rows_raise(rows, message):
    with pytest.raises(DataError, match=message):
        pick_code(rows)


def test_bad_limits_raise():
    with pytest.raises(DataError):
        pick_code([row(0, 14, 14, 20)], imbalance_max_db=float("nan"))
    with pytest.raises(DataError):
        pick_code([row(0, 14, 14, 20)], rejection_min_db="deep")


def tilt_row(code, low, high):
    return {"code": code, "s21_low_db": low, "s21_high_db": high}


@pytest.mark.parametrize("reverse", [False, True])
def test_tilt_takes_best_balance(reverse):
    # The low band falls and the high band rises with the tilt code; code 2 is
    # 0.3 dB from balance, code 3 0.5 dB the other way
    rows = [tilt_row(0, 19.0, 16.0), tilt_row(1, 18.6, 17.2), tilt_row(2, 18.3, 18.0), tilt_row(3, 17.9, 18.4)]
    assert pick_tilt(rows[::-1] if reverse else rows) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_tilt_balance_either_sign(reverse):
    # 0.4 dB with the high band on top beats 0.6 dB with the low band on top
    rows = [tilt_row(0, 18.0, 17.4), tilt_row(1, 17.6, 18.0), tilt_row(2, 17.0, 19.0)]
    assert pick_tilt(rows[::-1] if reverse else rows) == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_tilt_tie_takes_lower_code(reverse):
    rows = [tilt_row(0, 18.0, 16.0), tilt_row(1, 18.0, 17.5), tilt_row(2, 17.5, 18.0), tilt_row(3, 16.0, 18.0)]
    assert pick_tilt(rows[::-1] if reverse else rows) == 1


def test_tilt_at_the_end_of_its_span():
    # A slow hot corner: every tilt code leaves the low band on top, so the trim takes code 0
    rows = [tilt_row(code, 16.0, 14.0 - 0.3 * code) for code in range(8)]
    assert pick_tilt(rows) == 0


@pytest.mark.parametrize(
    "rows, message",
    [
        ([], "no trim rows"),
        ([tilt_row(0, 14, 14), tilt_row(0, 14, 15)], "more than once"),
        ([tilt_row(0, 14, 14), tilt_row(2, 14, 15)], "missing"),
        ([tilt_row(0, 14, 14), {"code": 1, "s21_low_db": 14}], "lacks s21_high_db"),
        ([tilt_row(0, 14, float("inf"))], "not finite"),
        ([tilt_row(0, "high", 14)], "not a number"),
    ],
)
def test_bad_tilt_rows_raise(rows, message):
    with pytest.raises(DataError, match=message):
        pick_tilt(rows)
