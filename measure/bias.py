"""Stage-2 bias against the reference."""

from .checks import finite_scalar
from .errors import DataError

# Mirror ratios of the drawn design: 1:24 in stage 2, and out of the reference's
# core current 2x into the stage-2 mirror and 0.2x for each DAC LSB
STAGE2_RATIO = 24
FIXED_RATIO = 2.0
LSB_RATIO = 0.2

# Base current and Early effect keep the ratio at 0.91 to 0.98 over the locked
# corners. A DAC left off reads 0.83 or less from code 2 on, and a reference
# left off reads no core current at all.
RATIO_MIN = 0.85
RATIO_MAX = 1.15
CORE_MIN_UA = 5.0


def expected_ma(code, core_ua):
    """Stage-2 current that the mirrors give at one code for a reference core current."""
    return STAGE2_RATIO * (FIXED_RATIO + LSB_RATIO * code) * core_ua / 1000


def ratios(stage2_ma, core_ua):
    """{code: measured over expected stage-2 current}, failing at the first code out of bounds."""
    if not stage2_ma:
        raise DataError("no stage-2 current given")
    if sorted(stage2_ma) != sorted(core_ua):
        raise DataError(f"stage-2 currents for codes {sorted(stage2_ma)} but core currents for {sorted(core_ua)}")
    found = {}
    for code in sorted(stage2_ma):
        stage2 = finite_scalar(f"stage-2 current at code {code}", stage2_ma[code])
        core = finite_scalar(f"reference core current at code {code}", core_ua[code])
        if not core >= CORE_MIN_UA:
            raise DataError(f"code {code}: reference core current {core:.3g} uA, so the reference did not start")
        ratio = stage2 / expected_ma(code, core)
        if not RATIO_MIN <= ratio <= RATIO_MAX:
            raise DataError(f"code {code}: stage-2 current {stage2:.3f} mA is {ratio:.3f} times the "
                            f"{expected_ma(code, core):.3f} mA that the reference and DAC should give")
        found[code] = ratio
    return found
