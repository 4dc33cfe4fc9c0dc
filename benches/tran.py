"""Divnotch tran bench"""

import numpy as np

import amp
from measure import spice, tones

TONE_DBM = -40.0
BLOCKER_DBM = -25.0
BLOCKER_HZ = 30e9
SETTLE_S = 1e-9
WINDOW_S = 2e-9
# 55 points a period of the highest tone, which the spline resampling of the tone measurement resolves
STEP_S = 0.5e-12

# S21 at which the output wave equals the source EMF
DEAD_S21_DB = 20 * np.log10(2)


def s21_db(response):
    """S21 in dB from the output voltage over the EMF of the 50 ohm source, into 50 ohm."""
    # A matched source delivers half its EMF, so S21 is twice the output over the EMF
    try:
        magnitude = abs(complex(response))
    except (TypeError, ValueError):
        raise amp.MeasureError(f"output over EMF {response!r} is not a number") from None
    if not np.isfinite(magnitude) or not magnitude > 0:
        raise amp.MeasureError(f"output over EMF is {response!r}, which has no S21 in dB")
    return float(20 * np.log10(2 * magnitude))


def tone_s21_db(time, out, drive, frequency, start, stop):
    """S21 of one tone from the output and the EMF waveforms."""
    source = tones.tone_amplitude(time, drive, frequency, start, stop)
    if not source > 0:
        raise amp.MeasureError(f"the source EMF holds no tone at {frequency / 1e9:g} GHz")
    return s21_db(tones.tone_amplitude(time, out, frequency, start, stop) / source)


def body():
    tilt, code = amp.trimmed_pair()

    plan = [(amp.F_LOW, TONE_DBM), (amp.F_HIGH, TONE_DBM), (BLOCKER_HZ, BLOCKER_DBM)]
    source, emf = amp.source_lines(plan)
    stop = SETTLE_S + WINDOW_S
    control = "\n".join([
        amp.set_pair(tilt, code), amp.biased_check(code),
        f"ac lin 13 {amp.F_LOW} {amp.F_HIGH}", "wrdata tran_ac.txt v(rf_out)",
        f"tran {STEP_S} {stop + 20 * STEP_S} 0 {STEP_S}", f"wrdata tran_wave.txt v(rf_out) v({emf})",
    ])
    log = amp.simulate("tran", amp.deck("tones and blocker at the trimmed codes", source, "rload rf_out 0 50",
                                        control, code, tilt))
    amp.bias_currents(log, [code])

    # Read both gains as S21
    ac = spice.read_wrdata(amp.work_dir() / "tran_ac.txt", columns=3)
    wave = spice.read_wrdata(amp.work_dir() / "tran_wave.txt", columns=3)
    time, out, drive = wave[:, 0], wave[:, 1], wave[:, 2]
    values = {}
    errors = []
    for name, frequency in (("low", amp.F_LOW), ("high", amp.F_HIGH)):
        row = np.flatnonzero(np.isclose(ac[:, 0], frequency))
        if row.size != 1:
            raise amp.MeasureError(f"the AC sweep has no point at {frequency / 1e9:g} GHz")
        ac_db = s21_db(complex(ac[row[0], 1], ac[row[0], 2]))
        if ac_db < DEAD_S21_DB:
            raise amp.MeasureError(f"AC S21 at {frequency / 1e9:g} GHz is {ac_db:.2f} dB, below the source EMF, "
                                   "so the amplifier is not working")
        values[f"s21_{name}_db"] = tone_s21_db(time, out, drive, frequency, SETTLE_S, stop)
        errors.append(abs(values[f"s21_{name}_db"] - ac_db))
        amp.report(f"{frequency / 1e9:g} GHz: AC S21 {ac_db:.3f} dB, transient S21 {values[f's21_{name}_db']:.3f} dB")
    amp.figures({"code": code, "tilt": tilt, "error_db": max(errors), **values})


if __name__ == "__main__":
    amp.main(body)
