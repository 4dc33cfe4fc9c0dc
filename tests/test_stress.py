"""Junction stress measurement"""

import pytest

from measure import DataError
from measure import stress

DEVICES = ("q1", "q4")


def peak_log(values):
    """Log lines for every kind and device, from {(kind, device): value}."""
    return "\n".join(f"peak_{kind}_{device} = {value}" for (kind, device), value in values.items())


def full(vce_q1, vce_q4):
    values = {}
    for kind in stress.KINDS:
        values[(kind, "q1")] = vce_q1 if kind == "vce" else 0.5
        values[(kind, "q4")] = vce_q4 if kind == "vce" else 0.25
    return values


def test_window_peaks_in_order():
    log = "stress_window2 = 1.33\nother line\nstress_window1 = 1.49\nstress_window3 = 1.335\n"
    assert stress.window_peaks(log) == [1.49, 1.33, 1.335]


def test_onset_peak_then_settled_windows():
    # The onset sets the first window; the next two agree within 10 mV
    assert not stress.settled([1.49, 1.33], 0.010)
    assert stress.settled([1.49, 1.33, 1.335], 0.010)


def test_settling_sees_a_rise_as_well_as_a_fall():
    assert not stress.settled([1.30, 1.32], 0.010)
    assert not stress.settled([1.32, 1.30], 0.010)
    assert stress.settled([1.32, 1.315], 0.010)


def test_one_window_is_never_settled():
    assert not stress.settled([1.3], 0.010)


@pytest.mark.parametrize("log", ["", "stress_window1 = abc", "stress_window1 = 1.3\nstress_window3 = 1.3",
                                 "stress_window1 = 1.3\nstress_window1 = 1.31", "stress_window1 = nan"])
def test_missing_or_garbled_windows_fail(log):
    with pytest.raises(DataError):
        stress.window_peaks(log)


def test_device_peaks_read_every_kind():
    found = stress.device_peaks(peak_log(full(1.2, 1.45)), DEVICES)
    assert found["vce"] == {"q1": 1.2, "q4": 1.45}
    assert found["veb"]["q4"] == 0.25


def test_negative_peak_is_kept_with_its_sign():
    values = full(1.2, 1.45)
    values[("veb", "q1")] = -0.07
    assert stress.device_peaks(peak_log(values), DEVICES)["veb"]["q1"] == -0.07


def test_missing_device_fails():
    values = full(1.2, 1.45)
    del values[("vcb", "q4")]
    with pytest.raises(DataError, match="vcb.*q4"):
        stress.device_peaks(peak_log(values), DEVICES)


@pytest.mark.parametrize("garbled", ["", "1.2.3", "inf"])
def test_garbled_peak_fails(garbled):
    values = full(1.2, 1.45)
    values[("vce", "q1")] = garbled
    with pytest.raises(DataError):
        stress.device_peaks(peak_log(values), DEVICES)


def test_unknown_device_fails():
    with pytest.raises(DataError, match="unknown"):
        stress.device_peaks(peak_log(full(1.2, 1.45)) + "\npeak_vce_q9 = 1.0", DEVICES)


@pytest.mark.parametrize("first, second", [(1.49, 1.54), (1.54, 1.49)])
def test_worst_over_codes_in_both_orders(first, second):
    peaks = {15: {"vce": {"q1": 1.2, "q4": first}}, 2: {"vce": {"q1": 1.3, "q4": second}}}
    value, device, code = stress.worst(peaks, "vce")
    assert value == 1.54
    assert device == "q4"
    assert code == (15 if first > second else 2)


@pytest.mark.parametrize("q1, q4, device", [(1.45, 1.40, "q1"), (1.40, 1.45, "q4")])
def test_worst_over_devices_in_both_orders(q1, q4, device):
    value, found, code = stress.worst({7: {"vce": {"q1": q1, "q4": q4}}}, "vce")
    assert (value, found, code) == (1.45, device, 7)


def test_worst_of_nothing_fails():
    with pytest.raises(DataError):
        stress.worst({}, "vce")


@pytest.mark.parametrize("zero, aligned", [(1.33, 1.41), (1.41, 1.33)])
def test_worst_over_cases_in_both_orders(zero, aligned):
    peaks = {(1, "zero"): {"vce": {"q1": 1.2, "q4": zero}}, (1, "aligned"): {"vce": {"q1": 1.2, "q4": aligned}}}
    value, device, run = stress.worst(peaks, "vce")
    assert (value, device) == (1.41, "q4")
    assert run == ((1, "aligned") if aligned > zero else (1, "zero"))
