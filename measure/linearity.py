"""Two-tone intercept."""

from .checks import finite_scalar
from .errors import DataError


def iip3_dbm(p_in_dbm, fundamental_dbm, im3_dbm):
    """Input IP3 from one two-tone point, with both output tones in dBm."""
    p_in_dbm = finite_scalar("p_in_dbm", p_in_dbm)
    fundamental_dbm = finite_scalar("fundamental_dbm", fundamental_dbm)
    im3_dbm = finite_scalar("im3_dbm", im3_dbm)
    if not im3_dbm < fundamental_dbm:
        raise DataError(
            f"IM3 product {im3_dbm:.2f} dBm is not below the fundamental {fundamental_dbm:.2f} dBm"
        )
    return p_in_dbm + (fundamental_dbm - im3_dbm) / 2
