"""Real-number model equations and fit."""

import math
from pathlib import Path

import numpy as np

from .checks import finite_array, finite_scalar
from .errors import DataError
from .noise import BOLTZMANN

CHARGE = 1.602176634e-19
CODES = tuple(range(16))
FIT_CODES = (0, 5, 10, 15)
BANDS = ("low", "stop", "high")
PASSBANDS = ("low", "high")

# Effective emitter degeneration searched by the band fit, ohm
DEGENERATION_OHM = np.linspace(0.0, 100.0, 5001)

BAND_KEYS = ("transimpedance", "branch_re", "branch_im", "degeneration")


def thermal_voltage(temp_c):
    return BOLTZMANN * (finite_scalar("temp_c", temp_c) + 273.15) / CHARGE


def stage2_current(code, i0, i_step):
    """Current that Q3 and Q4 share: the mirror's fixed part plus the DAC's steps."""
    return i0 + np.asarray(code, dtype=float) * i_step


def band_gain(current, vt, transimpedance, branch_re, branch_im, degeneration):
    """|S21| of one band from the residual of the cancellation at Y.

    gm3 sets the current that Q3 pulls from Y, the notch branch feeds k*y back
    into Y, and the load turns what is left over into the output voltage.
    """
    gm = np.asarray(current, dtype=float) / vt
    g3 = gm / (1 + gm * degeneration)
    residual = np.hypot(g3 - branch_re, branch_im)
    return transimpedance * residual


def noise_factor(current, gain, noise_first, noise_second):
    """Noise factor of a passband: stage 1 alone, plus Q3's shot noise over the band gain."""
    return 1 + noise_first + noise_second * np.asarray(current, dtype=float) / np.asarray(gain, dtype=float) ** 2


def _codes(name, codes, count):
    values = finite_array(name, codes)
    if values.size != count:
        raise DataError(f"{name} has {values.size} entries, {count} expected")
    if not np.all(values == np.round(values)):
        raise DataError(f"{name} holds a code that is not an integer")
    if len(set(values.tolist())) != values.size:
        raise DataError(f"{name} repeats a code")
    return values


def fit_current(codes, currents):
    """Fixed part and step of the stage-2 current, from a straight line through the fit codes."""
    codes = _codes("codes", codes, len(FIT_CODES))
    currents = finite_array("currents", currents)
    if currents.size != codes.size:
        raise DataError(f"currents has {currents.size} entries but codes has {codes.size}")
    if (currents <= 0).any():
        raise DataError("a stage-2 current is not positive, so the stage is off")
    i_step, i0 = np.polyfit(codes, currents, 1)
    if i0 <= 0:
        raise DataError(f"the stage-2 current extrapolates to {i0:.3g} A at code 0")
    return {"i0": float(i0), "i_step": float(i_step)}


def fit_band(currents, gains_db, vt):
    """Transimpedance, branch admittance and degeneration of one band.

    For a fixed degeneration, |S21|^2 is a quadratic in g3, so each trial is a
    linear least-squares fit, weighted so that it minimises the relative error.
    The degeneration that gives the smallest worst error in dB is kept.
    """
    currents = finite_array("currents", currents)
    gains_db = finite_array("gains_db", gains_db)
    if currents.size != gains_db.size:
        raise DataError(f"gains_db has {gains_db.size} entries but currents has {currents.size}")
    if currents.size < 4:
        raise DataError(f"{currents.size} points cannot fix four band parameters")
    vt = finite_scalar("vt", vt)
    power = 10 ** (gains_db / 10)

    gm = currents / vt
    best = None
    for degeneration in DEGENERATION_OHM:
        g3 = gm / (1 + gm * degeneration)

        # Fit |S21|^2 = a2 g3^2 + a1 g3 + a0 relative to each point
        terms = np.column_stack([g3 ** 2, g3, np.ones_like(g3)]) / power[:, None]
        (a2, a1, a0), *_ = np.linalg.lstsq(terms, np.ones_like(g3), rcond=None)
        if not a2 > 0:
            continue

        # Read the load and the branch back from the quadratic
        branch_re = -a1 / (2 * a2)
        branch_im = math.sqrt(max(a0 / a2 - branch_re ** 2, 0.0))
        parameters = {"transimpedance": math.sqrt(a2), "branch_re": branch_re,
                      "branch_im": branch_im, "degeneration": float(degeneration)}
        with np.errstate(divide="ignore"):
            model_db = 20 * np.log10(band_gain(currents, vt, **parameters))
        error = float(np.max(np.abs(model_db - gains_db)))
        if math.isfinite(error) and (best is None or error < best[0]):
            best = (error, parameters)
    if best is None:
        raise DataError("no degeneration gives a band fit with a positive transimpedance")
    return best[1], best[0]


def fit_noise(currents, gains, nf_db):
    """Stage-1 and stage-2 noise terms of one passband, from its noise figures."""
    currents = finite_array("currents", currents)
    gains = finite_array("gains", gains)
    nf_db = finite_array("nf_db", nf_db)
    if not currents.size == gains.size == nf_db.size:
        raise DataError("currents, gains and nf_db differ in length")
    if (gains <= 0).any():
        raise DataError("a band gain is not positive")
    excess = 10 ** (nf_db / 10) - 1

    # Weight each point by its own excess noise
    terms = np.column_stack([np.ones_like(currents), currents / gains ** 2]) / excess[:, None]
    (first, second), *_ = np.linalg.lstsq(terms, np.ones_like(currents), rcond=None)
    model_db = 10 * np.log10(noise_factor(currents, gains, first, second))
    if not np.all(np.isfinite(model_db)):
        raise DataError("the noise fit gives a noise factor below 1")
    return {"noise_first": float(first), "noise_second": float(second)}, float(np.max(np.abs(model_db - nf_db)))


def fit(temp_c, codes, currents, gains_db, nf_db):
    """Every model parameter of one corner.

    gains_db maps each band to its S21 at the fit codes, nf_db each passband to
    its noise figure at the same codes.
    """
    parameters = {"temp_c": finite_scalar("temp_c", temp_c)}
    parameters.update(fit_current(codes, currents))
    vt = thermal_voltage(temp_c)
    fitted_current = stage2_current(codes, parameters["i0"], parameters["i_step"])
    residuals = {}
    for band in BANDS:
        if band not in gains_db:
            raise DataError(f"no gains for the {band} band")
        values, residuals[band] = fit_band(fitted_current, gains_db[band], vt)
        parameters.update({f"{key}_{band}": value for key, value in values.items()})
    for band in PASSBANDS:
        if band not in nf_db:
            raise DataError(f"no noise figures for the {band} band")
        gain = band_gain(fitted_current, vt, *(parameters[f"{key}_{band}"] for key in BAND_KEYS))
        values, residuals[f"nf_{band}"] = fit_noise(fitted_current, gain, nf_db[band])
        parameters.update({f"{key}_{band}": value for key, value in values.items()})
    return parameters, residuals


def write_parameters(path, parameters, title):
    lines = [f"# {title}"] + [f"{name} {value:.10g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def worst_error(codes, model_db, transistor_db):
    """Largest |model - transistor| over every code and band, with where it lies.

    model_db and transistor_db map each band to one value per code.
    """
    codes = finite_array("codes", codes)
    worst = None
    for band in PASSBANDS:
        model = finite_array(f"model {band}", model_db[band])
        transistor = finite_array(f"transistor {band}", transistor_db[band])
        if not model.size == transistor.size == codes.size:
            raise DataError(f"the {band} band has {model.size} model and {transistor.size} transistor values "
                            f"for {codes.size} codes")
        errors = np.abs(model - transistor)
        index = int(np.argmax(errors))
        if worst is None or errors[index] > worst[0]:
            worst = (float(errors[index]), int(codes[index]), band)
    return worst
