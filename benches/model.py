"""Divnotch model bench"""

import subprocess

import numpy as np

import amp
from measure import model, spice, trim

ICARUS_TIMEOUT_S = 300
GIT_TIMEOUT_S = 60

# Columns of the testbench's table
TABLE_COLUMNS = ("code", "gain_low_db", "gain_stop_db", "gain_block_db", "gain_high_db", "notch_db",
                 "nf_low_db", "nf_high_db", "noise_low", "noise_high")

# Transistor figure that each band of the fit reads
BAND_FIGURES = (("low", "s21_low_db"), ("stop", "stop_min_db"), ("block", "s21_block_db"), ("high", "s21_high_db"))


def revision():
    """Revision of the project that the fit ran on, or why it has none."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=amp.ROOT,
                              capture_output=True, text=True, timeout=GIT_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"unknown ({error})"
    if done.returncode != 0 or not done.stdout.strip():
        return f"unknown (git describe exited {done.returncode})"
    return done.stdout.strip()


def read_table(path):
    """The testbench's table by column, one row for each code."""
    try:
        header = path.read_text().splitlines()[0].split()
    except (OSError, IndexError):
        raise amp.MeasureError(f"the model testbench wrote no table to {path}") from None
    if tuple(header) != TABLE_COLUMNS:
        raise amp.MeasureError(f"the model table has the columns {' '.join(header)}, "
                               f"expected {' '.join(TABLE_COLUMNS)}")
    data = spice.read_wrdata(path, columns=len(TABLE_COLUMNS))
    if data.shape[0] != len(model.CODES) or not np.array_equal(data[:, 0], model.CODES):
        raise amp.MeasureError(f"the model table holds codes {data[:, 0].tolist()}, expected 0 to 15")
    return {name: data[:, index] for index, name in enumerate(TABLE_COLUMNS)}


def run_icarus(parameters, table):
    """Compile the model with its testbench, sweep every code and read the table back."""
    folder = amp.work_dir()
    sources = [str(amp.ROOT / "model" / name) for name in ("divnotch_model.sv", "divnotch_model_tb.sv")]
    commands = [
        ["iverilog", "-g2012", "-o", "model.vvp", f'-Pdivnotch_model_tb.PARAMETERS="{parameters}"',
         f'-Pdivnotch_model_tb.TABLE="{table}"', *sources],
        ["vvp", "-n", "model.vvp"],
    ]
    table.unlink(missing_ok=True)
    for command in commands:
        amp.report(" ".join(command[:2]))
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise amp.MeasureError(f"{command[0]} could not run: {error}") from None
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise amp.MeasureError(f"{command[0]} exited {done.returncode}:\n{(done.stdout + done.stderr)[-2000:]}")
    if "checks passed" not in done.stdout:
        raise amp.MeasureError(f"the model testbench did not report its checks:\n{done.stdout[-2000:]}")
    return read_table(table)


def notch_at(code):
    """Frequency of the transistors' notch bottom at one code, from its sweep."""
    data = spice.read_wrdata(amp.work_dir() / f"trim_code{code}.txt", columns=3)
    s21_db = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
    return model.notch_frequency(data[:, 0], s21_db, amp.F_LOW, amp.F_HIGH)


def body():
    # The model is fitted and compared over the depth codes at the picked tilt code
    tilt = amp.trimmed_tilt()
    rows, log = amp.ac_sweep(tilt)
    currents = amp.code_values(log, "stage2_ma")
    fit_codes = list(model.FIT_CODES)
    left_out = model.left_out(fit_codes)
    noise = amp.noise_figures(fit_codes, tilt)

    # Fit the corner's parameters on part of the codes
    amp.report("codes in the fit: " + " ".join(map(str, fit_codes)))
    amp.report("codes left out of the fit: " + " ".join(map(str, left_out)))
    gains = {band: [rows[code][key] for code in fit_codes] for band, key in BAND_FIGURES}
    noise_db = {band: [noise[code][index] for code in fit_codes] for index, band in enumerate(model.PASSBANDS)}
    deepest = max(fit_codes, key=lambda code: rows[code]["rejection_db"])
    temp_c = float(amp.setting("TEMP"))
    parameters, residuals = model.fit(temp_c, fit_codes, [currents[code] * 1e-3 for code in fit_codes], gains,
                                      noise_db, notch_at(deepest))
    path = amp.work_dir() / "divnotch_model.params"
    model.write_parameters(path, parameters, f"Divnotch model parameters at {amp.setting('CORNER')}, "
                                             f"{amp.vdd():g} V, {temp_c:g} C, fitted by benches/model.py "
                                             f"at tilt code {tilt} at revision {revision()}")
    amp.report("fit residuals " + ", ".join(f"{name} {value:.3f} dB" for name, value in residuals.items()))
    resonance = model.resonance_hz(parameters["notch_inductance"], parameters["notch_capacitance"])
    amp.report(f"notch branch at Y {parameters['notch_resistance']:.3g} ohm, "
               f"{parameters['notch_inductance'] * 1e12:.0f} pH, {parameters['notch_capacitance'] * 1e15:.1f} fF, "
               f"resonant at {resonance / 1e9:.3f} GHz (transistors' notch at code {deepest}, "
               f"{rows[deepest]['stop_freq_hz'] / 1e9:.1f} GHz on the sweep)")

    # Run the model at every code
    table = run_icarus(path, amp.work_dir() / "model_table.txt")
    predicted = {"low": table["gain_low_db"], "high": table["gain_high_db"]}
    measured = {band: np.array([row[f"s21_{band}_db"] for row in rows]) for band in model.PASSBANDS}
    error, worst_code, worst_band = model.worst_error(model.CODES, predicted, measured)
    amp.report(f"worst model error {error:.3f} dB at code {worst_code}, {worst_band} band")
    held = model.worst_error(left_out, {band: values[left_out] for band, values in predicted.items()},
                             {band: values[left_out] for band, values in measured.items()})
    amp.report(f"worst model error on the codes left out {held[0]:.3f} dB at code {held[1]}, {held[2]} band")

    # Compare the rejection at the blocker
    model_block = np.minimum(table["gain_low_db"], table["gain_high_db"]) - table["gain_block_db"]
    transistor_block = np.array([row["rejection_block_db"] for row in rows])
    misses = model.blocker_misses(model_block, transistor_block)
    miss, miss_code = model.worst_blocker_miss(model.CODES, model_block, transistor_block)
    held_miss, held_code = model.worst_blocker_miss(left_out, model_block[left_out], transistor_block[left_out])
    amp.report(f"worst blocker miss {miss:.3f} dB at code {miss_code} (model {model_block[miss_code]:.2f} dB, "
               f"transistors {transistor_block[miss_code]:.2f} dB at 30 GHz); on the codes left out "
               f"{held_miss:.3f} dB at code {held_code}")
    amp.report(f"largest |model - transistors| at 30 GHz {np.max(np.abs(model_block - transistor_block)):.3f} dB")

    # Trim the model as the transistors are trimmed
    model_rows = [{"code": code, "s21_low_db": table["gain_low_db"][code], "s21_high_db": table["gain_high_db"][code],
                   "rejection_db": table["notch_db"][code]} for code in model.CODES]
    code, step = trim.pick_code(model_rows)
    amp.report(f"model trim code {code}{trim.describe(step)}")

    records = []
    for index in model.CODES:
        records.append({
            "code": index, "fit": float(index in fit_codes), "stage2_ma": currents[index],
            "s21_low_db": rows[index]["s21_low_db"], "s21_high_db": rows[index]["s21_high_db"],
            "stop_min_db": rows[index]["stop_min_db"], "s21_block_db": rows[index]["s21_block_db"],
            "model_low_db": table["gain_low_db"][index], "model_high_db": table["gain_high_db"][index],
            "model_stop_db": table["gain_stop_db"][index], "model_block_db": table["gain_block_db"][index],
            "model_notch_db": table["notch_db"][index], "rejection_block_db": transistor_block[index],
            "model_rejection_block_db": model_block[index], "blocker_miss_db": misses[index],
            "model_nf_low_db": table["nf_low_db"][index], "model_nf_high_db": table["nf_high_db"][index],
        })
    amp.write_table("model_codes", records, list(records[0]))
    amp.figures({
        "error_db": error,
        "code": code,
        "rejection_db": table["notch_db"][code],
        "blocker_error_db": miss,
        "transistor_code": amp.pick(rows),
        "tilt": tilt,
        "fit_residual_db": max(residuals[band] for band in (*model.PASSBANDS, "block")),
        "bottom_residual_db": residuals["stop"],
        "nf_fit_residual_db": max(residuals[f"nf_{band}"] for band in model.PASSBANDS),
    })


if __name__ == "__main__":
    amp.main(body)
