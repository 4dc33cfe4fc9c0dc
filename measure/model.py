"""Real-number model equations and fit."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .checks import finite_array, finite_scalar, increasing_axis, matched_pair
from .errors import DataError, MeasureError
from .noise import BOLTZMANN

CHARGE = 1.602176634e-19
CODES = tuple(range(16))
FIT_CODES = (0, 3, 6, 9, 12, 15)
PASSBANDS = ("low", "high")
F_BLOCK_HZ = 30e9

# Effective emitter degeneration searched by the band fits, ohm
DEGENERATION_OHM = np.linspace(0.0, 100.0, 5001)

BAND_KEYS = ("transimpedance", "branch_re", "branch_im", "degeneration")
STOP_KEYS = ("transimpedance", "degeneration")
NOTCH_KEYS = ("notch_resistance", "notch_inductance", "notch_capacitance")

# Parameter file order, which the model's reader follows
PARAMETER_NAMES = (
    "temp_c", "i0", "i_step",
    *(f"{key}_low" for key in BAND_KEYS),
    *(f"{key}_high" for key in BAND_KEYS),
    *(f"{key}_stop" for key in STOP_KEYS),
    *(f"{key}_block" for key in STOP_KEYS),
    *NOTCH_KEYS,
    "noise_first_low", "noise_second_low", "noise_first_high", "noise_second_high",
)

# Rejection at the blocker: within 2 dB of the transistors below 30 dB, at least 30 dB above
BLOCKER_TOLERANCE_DB = 2.0
BLOCKER_DEEP_DB = 30.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (finite_scalar("temp_c", temp_c) + 273.15) / CHARGE


def stage2_current(code, i0, i_step):
    """Current that Q3 and Q4 share: the mirror's fixed part plus the DAC's steps."""
    return i0 + np.asarray(code, dtype=float) * i_step


def transconductance(current, vt, degeneration):
    """gm3 of the stage-2 current, lowered by its effective emitter degeneration."""
    gm = np.asarray(current, dtype=float) / vt
    return gm / (1 + gm * degeneration)


def band_gain(current, vt, transimpedance, branch_re, branch_im, degeneration):
    """|S21| of one band from the residual of the cancellation at Y.

    gm3 sets the current that Q3 pulls from Y, the notch branch feeds k*y back
    into Y, and the load turns what is left over into the output voltage.
    """
    g3 = transconductance(current, vt, degeneration)
    return transimpedance * np.hypot(g3 - branch_re, branch_im)


def notch_admittance(frequency_hz, resistance, inductance, capacitance):
    """k*y of the notch branch as a series R, L and C referred to Y."""
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    return 1 / (resistance + 1j * (omega * inductance - 1 / (omega * capacitance)))


def resonance_hz(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def stop_gains(current, vt, parameters):
    """|S21| at the bottom of the notch (the branch's resonance) and at the blocker."""
    notch = [parameters[key] for key in NOTCH_KEYS]
    gains = {}
    for band, frequency in (("stop", resonance_hz(*notch[1:])), ("block", F_BLOCK_HZ)):
        admittance = notch_admittance(frequency, *notch)
        gains[band] = band_gain(current, vt, parameters[f"transimpedance_{band}"], admittance.real,
                                admittance.imag, parameters[f"degeneration_{band}"])
    return gains


def predict_db(codes, parameters):
    """S21 in dB of every band at these codes, from a full parameter set."""
    vt = thermal_voltage(parameters["temp_c"])
    current = stage2_current(codes, parameters["i0"], parameters["i_step"])
    gains = {band: band_gain(current, vt, *(parameters[f"{key}_{band}"] for key in BAND_KEYS))
             for band in PASSBANDS}
    gains.update(stop_gains(current, vt, parameters))
    with np.errstate(divide="ignore"):
        return {band: 20 * np.log10(gain) for band, gain in gains.items()}


def noise_factor(current, gain, noise_first, noise_second):
    """Noise factor of a passband: stage 1 alone, plus Q3's shot noise over the band gain."""
    return 1 + noise_first + noise_second * np.asarray(current, dtype=float) / np.asarray(gain, dtype=float) ** 2


def fit_codes(codes):
    """Codes of a fit: distinct integers, more of them than a band has parameters."""
    values = finite_array("codes", codes)
    if not np.all(values == np.round(values)):
        raise DataError("codes holds a code that is not an integer")
    if len(set(values.tolist())) != values.size:
        raise DataError("codes repeats a code")
    if values.size <= len(BAND_KEYS):
        raise DataError(f"{values.size} fit codes cannot over-determine the {len(BAND_KEYS)} parameters of a band")
    return values


def left_out(codes):
    """Codes that the fit did not use, on which the model is compared."""
    used = set(fit_codes(codes).tolist())
    return [code for code in CODES if code not in used]


def fit_current(codes, currents):
    """Fixed part and step of the stage-2 current, from a straight line through the fit codes."""
    codes = fit_codes(codes)
    currents = finite_array("currents", currents)
    if currents.size != codes.size:
        raise DataError(f"currents has {currents.size} entries but codes has {codes.size}")
    if (currents <= 0).any():
        raise DataError("a stage-2 current is not positive, so the stage is off")
    i_step, i0 = np.polyfit(codes, currents, 1)
    if i0 <= 0:
        raise DataError(f"the stage-2 current extrapolates to {i0:.3g} A at code 0")
    return {"i0": float(i0), "i_step": float(i_step)}


def _band_data(currents, gains_db, vt):
    currents = finite_array("currents", currents)
    gains_db = finite_array("gains_db", gains_db)
    if currents.size != gains_db.size:
        raise DataError(f"gains_db has {gains_db.size} entries but currents has {currents.size}")
    if currents.size <= len(BAND_KEYS):
        raise DataError(f"{currents.size} points cannot over-determine {len(BAND_KEYS)} band parameters")
    return currents, gains_db, finite_scalar("vt", vt)


def _worst_db(model, gains_db):
    with np.errstate(divide="ignore"):
        return float(np.max(np.abs(20 * np.log10(model) - gains_db)))


def _power_quadratic(currents, vt, degeneration, power):
    """g3 and the fit |S21|^2 = a2 g3^2 + a1 g3 + a0, relative to each point."""
    g3 = transconductance(currents, vt, degeneration)
    terms = np.column_stack([g3 ** 2, g3, np.ones_like(g3)]) / power[:, None]
    coefficients, *_ = np.linalg.lstsq(terms, np.ones_like(g3), rcond=None)
    return g3, coefficients


def fit_band(currents, gains_db, vt):
    """Transimpedance, branch admittance and degeneration of one passband.

    For a fixed degeneration, |S21|^2 is a quadratic in g3, so each trial is a
    linear least-squares fit, weighted so that it minimises the relative error.
    The degeneration that gives the smallest worst error in dB is kept.
    """
    currents, gains_db, vt = _band_data(currents, gains_db, vt)
    power = 10 ** (gains_db / 10)

    best = None
    for degeneration in DEGENERATION_OHM:
        g3, (a2, a1, a0) = _power_quadratic(currents, vt, degeneration, power)
        if not a2 > 0:
            continue

        # Read the load and the branch back from the quadratic
        branch_re = -a1 / (2 * a2)
        branch_im = math.sqrt(max(a0 / a2 - branch_re ** 2, 0.0))
        parameters = {"transimpedance": math.sqrt(a2), "branch_re": branch_re,
                      "branch_im": branch_im, "degeneration": float(degeneration)}
        error = _worst_db(band_gain(currents, vt, **parameters), gains_db)
        if math.isfinite(error) and (best is None or error < best[0]):
            best = (error, parameters)
    if best is None:
        raise DataError("no degeneration gives a band fit with a positive transimpedance")
    return best[1], best[0]


def fit_bottom(currents, gains_db, vt):
    """Transimpedance and degeneration at the bottom of the notch, and the branch's loss.

    At resonance the branch is its resistance alone, so the null falls where
    g3 = 1/R. The quadratic of fit_band locates that null and the slope either
    side of it. Its constant term, the floor that the swept points show near
    the null, is dropped, so the residual is that of the model without it.
    """
    currents, gains_db, vt = _band_data(currents, gains_db, vt)
    power = 10 ** (gains_db / 10)

    best = None
    for degeneration in DEGENERATION_OHM:
        g3, (a2, a1, a0) = _power_quadratic(currents, vt, degeneration, power)
        null = -a1 / (2 * a2)
        if not (a2 > 0 and null > 0):
            continue
        with np.errstate(invalid="ignore"):
            error = float(np.max(np.abs(10 * np.log10(a2 * g3 ** 2 + a1 * g3 + a0) - gains_db)))
        if math.isfinite(error) and (best is None or error < best[0]):
            best = (error, {"transimpedance": math.sqrt(a2), "degeneration": float(degeneration)}, 1 / null)
    if best is None:
        raise DataError("no degeneration puts a null at a positive g3, so the notch branch does not cancel at Y")
    _, parameters, resistance = best
    error = _worst_db(band_gain(currents, vt, parameters["transimpedance"], 1 / resistance, 0.0,
                                parameters["degeneration"]), gains_db)
    return parameters, resistance, error


def fit_block(currents, gains_db, vt, resistance):
    """Transimpedance and degeneration at the blocker, and the branch's reactance there.

    The branch's admittance a + jb = 1/(R + jX) lies on the circle
    a^2 + b^2 = a/R, so with R from the bottom of the notch
    |S21|^2 = Zt^2 g3^2 - Zt^2 a (2 g3 - 1/R) is linear in Zt^2 and Zt^2 a.
    Only |X| follows from magnitudes; its sign comes from the notch frequency.
    """
    currents, gains_db, vt = _band_data(currents, gains_db, vt)
    resistance = finite_scalar("resistance", resistance)
    if not resistance > 0:
        raise DataError(f"the notch branch resistance {resistance:g} ohm is not positive")
    conductance = 1 / resistance
    power = 10 ** (gains_db / 10)

    best = None
    for degeneration in DEGENERATION_OHM:
        g3 = transconductance(currents, vt, degeneration)
        terms = np.column_stack([g3 ** 2, conductance - 2 * g3]) / power[:, None]
        (square, product), *_ = np.linalg.lstsq(terms, np.ones_like(g3), rcond=None)
        if not square > 0:
            continue

        # Keep the admittance on its circle
        real = min(max(product / square, 0.0), conductance)
        if real == 0.0:
            continue
        imaginary = math.sqrt(max(real * conductance - real ** 2, 0.0))
        transimpedance = math.sqrt(square)
        error = _worst_db(band_gain(currents, vt, transimpedance, real, imaginary, degeneration), gains_db)
        if math.isfinite(error) and (best is None or error < best[0]):
            reactance = imaginary / (real ** 2 + imaginary ** 2)
            best = (error, {"transimpedance": transimpedance, "degeneration": float(degeneration)}, reactance)
    if best is None:
        raise DataError("no degeneration gives a blocker fit with a branch current at Y")
    return best[1], best[2], best[0]


def split_reactance(reactance, notch_hz, block_hz=F_BLOCK_HZ):
    """Series L and C that resonate at notch_hz and leave |X| = reactance at block_hz."""
    reactance = abs(finite_scalar("reactance", reactance))
    notch_hz = finite_scalar("notch_hz", notch_hz)
    block_hz = finite_scalar("block_hz", block_hz)
    if not (notch_hz > 0 and block_hz > 0):
        raise DataError("the notch and blocker frequencies must be positive")
    omega, omega_notch = 2 * math.pi * block_hz, 2 * math.pi * notch_hz
    slope = abs(omega - omega_notch ** 2 / omega)
    if slope < 1e-6 * omega:
        raise DataError(f"the notch bottom lies at the blocker frequency {block_hz:g} Hz, "
                        "so L and C cannot be told apart")
    if reactance == 0.0:
        raise DataError("the branch has no reactance at the blocker, so L and C cannot be told apart")
    inductance = reactance / slope
    return inductance, 1 / (omega_notch ** 2 * inductance)


def notch_frequency(freq_hz, s21_db, f_low_hz, f_high_hz):
    """Frequency of the lowest S21 between the band centres, between sweep points.

    Near a deep notch |S21| falls linearly to the null from both sides, so a V
    through the lowest point and its neighbours places the null within the step.
    """
    frequency = increasing_axis("freq_hz", freq_hz, minimum_points=3)
    gain = finite_array("s21_db", s21_db)
    matched_pair("freq_hz", frequency, "s21_db", gain)
    between = np.flatnonzero((frequency > f_low_hz) & (frequency < f_high_hz))
    if between.size < 3:
        raise DataError("fewer than three sweep points lie between the band centres")
    lowest = int(between[np.argmin(gain[between])])
    if lowest in (between[0], between[-1]):
        raise DataError(f"the lowest S21 between the bands lies at its edge, {frequency[lowest]:g} Hz")
    steps = np.diff(frequency[lowest - 1:lowest + 2])
    if not math.isclose(steps[0], steps[1], rel_tol=1e-6):
        raise DataError("the sweep steps around the notch differ")

    # Fit a V to the three magnitudes
    left, centre, right = 10 ** (gain[lowest - 1:lowest + 2] / 20)
    shift = (left - right) / (2 * (max(left, right) - centre))
    return float(frequency[lowest] + shift * steps[0])


def fit(temp_c, codes, currents, gains_db, nf_db, notch_hz):
    """Every model parameter of one corner, with the worst error of each fit.

    gains_db maps each band (low, stop, block, high) to its S21 at the fit
    codes, nf_db each passband to its noise figure at the same codes, and
    notch_hz is where the transistors' notch is deepest.
    """
    parameters = {"temp_c": finite_scalar("temp_c", temp_c)}
    parameters.update(fit_current(codes, currents))
    vt = thermal_voltage(temp_c)
    current = stage2_current(codes, parameters["i0"], parameters["i_step"])
    for band in (*PASSBANDS, "stop", "block"):
        if band not in gains_db:
            raise DataError(f"no gains for the {band} band")
    for band in PASSBANDS:
        if band not in nf_db:
            raise DataError(f"no noise figures for the {band} band")
    residuals = {}

    # Passbands
    for band in PASSBANDS:
        values, residuals[band] = fit_band(current, gains_db[band], vt)
        parameters.update({f"{key}_{band}": value for key, value in values.items()})

    # Notch bottom and blocker through one branch
    values, resistance, residuals["stop"] = fit_bottom(current, gains_db["stop"], vt)
    parameters.update({f"{key}_stop": value for key, value in values.items()})
    values, reactance, residuals["block"] = fit_block(current, gains_db["block"], vt, resistance)
    parameters.update({f"{key}_block": value for key, value in values.items()})
    inductance, capacitance = split_reactance(reactance, notch_hz)
    parameters.update({"notch_resistance": resistance, "notch_inductance": inductance,
                       "notch_capacitance": capacitance})

    # Noise of the passbands
    for band in PASSBANDS:
        gain = band_gain(current, vt, *(parameters[f"{key}_{band}"] for key in BAND_KEYS))
        values, residuals[f"nf_{band}"] = fit_noise(current, gain, nf_db[band])
        parameters.update({f"{key}_{band}": value for key, value in values.items()})
    return {name: parameters[name] for name in PARAMETER_NAMES}, residuals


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


def write_parameters(path, parameters, title):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise DataError(f"no value for {', '.join(missing)}")
    lines = [f"# {title}"] + [f"{name} {parameters[name]:.10g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Title line and values of a parameter file, every name exactly once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#"):
        raise DataError(f"{path} does not begin with a title line")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#"):
            continue
        tokens = line.split()
        if len(tokens) != 2 or tokens[0] not in PARAMETER_NAMES:
            raise DataError(f"{path}:{number}: cannot read {line!r}")
        if tokens[0] in values:
            raise DataError(f"{path}:{number}: {tokens[0]} appears twice")
        values[tokens[0]] = finite_scalar(f"{path}:{number}: {tokens[0]}", tokens[1])
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise DataError(f"{path} lacks {', '.join(missing)}")
    return lines[0][1:].strip(), values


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


def blocker_misses(model_db, transistor_db):
    """Miss of the model's rejection at the blocker at each code; 2 dB or less holds.

    Where the transistors reject less than 30 dB the miss is the model's
    distance from them. Where they reject more, the model must give 30 dB, and
    the miss is how far it falls below 32 dB, so that 30 dB lands on the 2 dB
    bound as well.
    """
    model = finite_array("model rejection", model_db)
    transistor = finite_array("transistor rejection", transistor_db)
    if model.size != transistor.size:
        raise DataError(f"{model.size} model and {transistor.size} transistor rejections")
    deep = transistor >= BLOCKER_DEEP_DB
    floor = np.maximum(BLOCKER_DEEP_DB + BLOCKER_TOLERANCE_DB - model, 0.0)
    return np.where(deep, floor, np.abs(model - transistor))


def worst_blocker_miss(codes, model_db, transistor_db):
    """Largest blocker miss and the code where it lies."""
    codes = finite_array("codes", codes)
    misses = blocker_misses(model_db, transistor_db)
    if misses.size != codes.size:
        raise DataError(f"{misses.size} rejections for {codes.size} codes")
    index = int(np.argmax(misses))
    return float(misses[index]), int(codes[index])


def run_parameters(run, corner):
    """Parameter file that the model bench fitted at one corner of a sign-off run, or None.

    The run must have judged the model on the configured netlists (the
    extracted layout of every block), and the fit must name its revision.
    """
    folder = Path(run) / "spec" / "model" / corner
    path = folder / "divnotch_model.params"
    if not path.exists():
        return None
    title, values = read_parameters(path)
    if not re.search(r"at revision (\S+)$", title):
        raise DataError(f"{path} names no revision: {title!r}")

    # Require the extracted layout
    table = Path(run) / "spec" / "values.csv"
    try:
        with open(table, newline="") as stream:
            entries = list(csv.DictReader(stream))
    except OSError as error:
        raise DataError(f"cannot read {table}: {error.strerror}") from None
    netlists = {entry.get("netlist") for entry in entries
                if (entry.get("row") or "").startswith("model_")
                and (entry.get("where") or "").split()[:1] == [corner]}
    if not netlists:
        raise DataError(f"{table} holds no model row at {corner}")
    if not netlists <= {"configured", "layout"}:
        raise DataError(f"the model at {corner} in {run} ran on the {', '.join(sorted(netlists))} netlists")
    return title, values


def collect_parameters(runs, corners, out, limits="signoff/divnotch.limits.toml"):
    """Write out/CORNER.params for every corner, each from the one run that holds it."""
    with open(limits, "rb") as stream:
        locked = [corner["name"] for corner in tomllib.load(stream).get("corner", [])]
    if sorted(locked) != sorted(corners):
        raise DataError(f"corners {' '.join(corners)} differ from those of {limits}: {' '.join(locked)}")
    found = {}
    for run in runs:
        for corner in corners:
            entry = run_parameters(run, corner)
            if entry is None:
                continue
            if corner in found:
                raise DataError(f"{corner} is in both {found[corner][0]} and {run}")
            found[corner] = (run, *entry)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DataError(f"no model parameters for {', '.join(missing)} in {' '.join(map(str, runs))}")
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner, (run, title, values) in found.items():
        path = Path(out) / f"{corner}.params"
        write_parameters(path, values, f"{title}, run {run}")
        print(f"wrote {path} from {run}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", type=Path, help="folders of signoff run or signoff sim --out")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        collect_parameters(options.runs, options.corners, options.out)
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
