"""Divnotch model bench"""

import subprocess

import numpy as np

import amp
from measure import model, spice, trim

# Q3's emitter strap carries the stage-2 current
STAGE2_BRANCH = "l.xdut.lwire_e3#branch"
ICARUS_TIMEOUT_S = 300


def stage2_probe(code):
    return [f"let stage2_ma = 1000*{STAGE2_BRANCH}", f'echo "stage2_ma_code{code} = $&stage2_ma"']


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
    data = spice.read_wrdata(table, columns=9)
    if data.shape[0] != len(model.CODES) or not np.array_equal(data[:, 0], model.CODES):
        raise amp.MeasureError(f"the model table holds codes {data[:, 0].tolist()}, expected 0 to 15")
    return data


def body():
    rows, log = amp.ac_sweep(stage2_probe)
    currents = amp.code_values(log, "stage2_ma")
    noise = amp.noise_figures(model.FIT_CODES)

    # Fit the corner's parameters at four codes
    fit_codes = list(model.FIT_CODES)
    gains = {band: [rows[code][key] for code in fit_codes]
             for band, key in (("low", "s21_low_db"), ("stop", "stop_min_db"), ("high", "s21_high_db"))}
    noise_db = {band: [noise[code][index] for code in fit_codes] for index, band in enumerate(model.PASSBANDS)}
    temp_c = float(amp.setting("TEMP"))
    parameters, residuals = model.fit(temp_c, fit_codes, [currents[code] * 1e-3 for code in fit_codes], gains,
                                      noise_db)
    path = amp.work_dir() / "divnotch_model.params"
    model.write_parameters(path, parameters, f"Divnotch model parameters at {amp.setting('CORNER')}, "
                                             f"{amp.vdd():g} V, {temp_c:g} C, fitted by benches/model.py")
    amp.report("fit residuals " + ", ".join(f"{name} {value:.3f} dB" for name, value in residuals.items()))

    # Run the model at every code
    table = run_icarus(path, amp.work_dir() / "model_table.txt")
    predicted = {"low": table[:, 1], "stop": table[:, 2], "high": table[:, 3]}
    measured = {"low": [row["s21_low_db"] for row in rows], "high": [row["s21_high_db"] for row in rows]}
    error, worst_code, worst_band = model.worst_error(model.CODES, predicted, measured)
    amp.report(f"worst model error {error:.3f} dB at code {worst_code}, {worst_band} band")

    # Trim the model as the transistors are trimmed
    model_rows = [{"code": code, "s21_low_db": table[code, 1], "s21_high_db": table[code, 3],
                   "rejection_db": table[code, 4]} for code in model.CODES]
    code, qualified = trim.pick_code(model_rows)
    amp.report(f"model trim code {code}" + ("" if qualified else " (no code qualifies; smallest imbalance)"))

    records = []
    for index in model.CODES:
        records.append({
            "code": index, "fit": float(index in fit_codes), "stage2_ma": currents[index],
            "s21_low_db": rows[index]["s21_low_db"], "s21_high_db": rows[index]["s21_high_db"],
            "stop_min_db": rows[index]["stop_min_db"], "model_low_db": table[index, 1],
            "model_high_db": table[index, 3], "model_stop_db": table[index, 2], "model_notch_db": table[index, 4],
            "model_nf_low_db": table[index, 5], "model_nf_high_db": table[index, 6],
        })
    amp.write_table("model_codes", records, list(records[0]))
    amp.figures({
        "error_db": error,
        "code": code,
        "rejection_db": table[code, 4],
        "transistor_code": amp.pick(rows),
        "fit_residual_db": max(residuals[band] for band in model.BANDS),
        "nf_fit_residual_db": max(residuals[f"nf_{band}"] for band in model.PASSBANDS),
    })


if __name__ == "__main__":
    amp.main(body)
