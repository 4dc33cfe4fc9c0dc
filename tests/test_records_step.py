"""Time step check of the stress bench"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))

import records_step  # noqa: E402

STEPS = records_step.STEPS_S


def runs(values):
    """Found peaks from {step: (trap, gear)}, the same for both cases."""
    found = {}
    for step, (trap, gear) in values.items():
        found[(step, "trap")] = {"zero": trap, "aligned": trap}
        found[(step, "gear")] = {"zero": gear, "aligned": gear}
    return found


def test_converged_from_the_second_step():
    # 1.30 -> 1.34 moves 40 mV; from the second step on every halving and method agree within 20 mV
    found = runs({STEPS[0]: (1.30, 1.30), STEPS[1]: (1.34, 1.335), STEPS[2]: (1.35, 1.35), STEPS[3]: (1.35, 1.35)})
    assert records_step.converged_step(found, "aligned") == STEPS[1]


def test_converged_from_the_first_step():
    found = runs({step: (1.35, 1.34) for step in STEPS})
    assert records_step.converged_step(found, "zero") == STEPS[0]


@pytest.mark.parametrize("fine", [(1.42, 1.40), (1.40, 1.42)])
def test_a_last_halving_that_moves_the_peak_converges_nowhere(fine):
    found = runs({STEPS[0]: (1.33, 1.33), STEPS[1]: (1.34, 1.34), STEPS[2]: (1.37, 1.36), STEPS[3]: fine})
    assert records_step.converged_step(found, "aligned") is None


@pytest.mark.parametrize("trap, gear", [(1.36, 1.33), (1.33, 1.36)])
def test_methods_apart_at_the_finest_step_converge_nowhere(trap, gear):
    found = runs({STEPS[0]: (1.35, 1.35), STEPS[1]: (1.35, 1.35), STEPS[2]: (1.35, 1.35), STEPS[3]: (trap, gear)})
    assert records_step.converged_step(found, "aligned") is None


def test_a_failed_run_stops_the_check_there():
    found = runs({step: (1.35, 1.35) for step in STEPS})
    found[(STEPS[2], "gear")] = "failed: Timestep too small"
    assert records_step.converged_step(found, "aligned") is None


def test_peaks_read_from_signoff_lines():
    text = ("stress ff_cold code=1.0 trap=1.0 step=6.25e-14 tilt=4.0: code=1, vce_max_v=1.34, "
            "vce_zero_v=1.31, vce_aligned_v=1.34\n"
            "stress ff_cold code=1.0 trap=0.0 step=6.25e-14 tilt=4.0: the command of bench stress printed: "
            "Timestep too small\n"
            "stress tt code=1.0 trap=0.0 step=6.25e-14 tilt=4.0: code=1, vce_zero_v=1.1, vce_aligned_v=1.2\n")
    found = records_step.peaks(text, "ff_cold")
    assert found[(6.25e-14, "trap")] == {"zero": 1.31, "aligned": 1.34}
    assert found[(6.25e-14, "gear")].startswith("failed")
    assert len(found) == 2


@pytest.mark.parametrize("summary", ["code=1, vce_zero_v=1.31", "code=1, vce_zero_v=abc, vce_aligned_v=1.3"])
def test_missing_or_garbled_figure_is_a_failed_run(summary):
    found = records_step.peaks(f"stress ff_cold trap=1.0 step=1.25e-13: {summary}\n", "ff_cold")
    assert found[(1.25e-13, "trap")].startswith("failed")


def test_picked_pair_from_the_rf_line():
    text = ("rf tt: code=6, tilt=5, s21_low_db=17\n"
            "rf ff_cold: code=1, tilt=4, s21_low_db=18.6, imbalance_db=0.8\n")
    assert records_step.picked_pair(text, "ff_cold") == (1, 4)
    assert records_step.picked_pair(text, "tt") == (6, 5)


@pytest.mark.parametrize("text", ["", "rf ff_cold: the command of bench rf exited with 1\n",
                                  "rf ss_hot: code=13, tilt=0, s21_low_db=14.8\n"])
def test_no_picked_pair_where_rf_reported_none(text):
    assert records_step.picked_pair(text, "ff_cold") is None
