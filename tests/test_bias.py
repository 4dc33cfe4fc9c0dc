"""Stage-2 bias against the reference."""

import pytest

from measure import DataError
from measure.bias import expected_ma, ratios

CORE_UA = 50.0


def healthy(codes=range(16), core_ua=CORE_UA, ratio=0.95):
    return ({code: ratio * expected_ma(code, core_ua) for code in codes}, {code: core_ua for code in codes})


def test_design_currents():
    # 24 x (100 uA + 10 uA x code) with the reference at its typical 50 uA
    assert expected_ma(0, CORE_UA) == pytest.approx(2.4)
    assert expected_ma(15, CORE_UA) == pytest.approx(6.0)
    assert expected_ma(7, 2 * CORE_UA) == pytest.approx(2 * 4.08)


def test_healthy_codes_pass():
    stage2, core = healthy()
    assert ratios(stage2, core) == pytest.approx({code: 0.95 for code in range(16)})


def test_reference_scale_follows_core_current():
    # A slow reference lowers both currents together and still passes
    stage2, core = healthy(core_ua=39.0)
    assert min(ratios(stage2, core).values()) == pytest.approx(0.95)


@pytest.mark.parametrize("code", [2, 9, 15])
def test_dac_left_off_fails_naming_the_code(code):
    stage2, core = healthy()
    stage2[code] = 0.95 * expected_ma(0, CORE_UA)
    with pytest.raises(DataError, match=f"code {code}:"):
        ratios(stage2, core)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_fails(factor):
    stage2, core = healthy()
    stage2[4] *= factor
    with pytest.raises(DataError, match="code 4:"):
        ratios(stage2, core)


def test_reference_off_fails():
    stage2, core = healthy()
    core[11] = 0.0
    with pytest.raises(DataError, match="code 11: reference core current"):
        ratios(stage2, core)


def test_negative_stage2_current_fails():
    stage2, core = healthy()
    stage2[3] = -stage2[3]
    with pytest.raises(DataError, match="code 3:"):
        ratios(stage2, core)


@pytest.mark.parametrize("order", [list(range(16)), list(range(15, -1, -1))])
def test_first_code_out_of_bounds_is_named_in_either_order(order):
    stage2, core = healthy()
    stage2[5] *= 0.5
    stage2[12] *= 0.5
    with pytest.raises(DataError, match="code 5:"):
        ratios({code: stage2[code] for code in order}, {code: core[code] for code in order})


def test_missing_or_garbled_input_fails():
    stage2, core = healthy()
    del core[7]
    with pytest.raises(DataError, match="core currents"):
        ratios(stage2, core)
    with pytest.raises(DataError):
        ratios({}, {})
    stage2, core = healthy()
    stage2[1] = "high"
    with pytest.raises(DataError, match="code 1"):
        ratios(stage2, core)
    stage2[1] = float("nan")
    with pytest.raises(DataError, match="code 1"):
        ratios(stage2, core)
