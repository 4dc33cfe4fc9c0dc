"""Divnotch twotone bench"""

import amp
from measure import linearity, spice, tones

TONE_DBM = -30.0
F_ONE = 36.25e9
F_TWO = 36.75e9
SETTLE_S = 1e-9
WINDOW_S = 4e-9
# 55 points a period of the highest tone, which the spline resampling of the tone measurement resolves
STEP_S = 0.5e-12


def body():
    tilt, code = amp.trimmed_pair()

    source, _ = amp.source_lines([(F_ONE, TONE_DBM), (F_TWO, TONE_DBM)])
    stop = SETTLE_S + WINDOW_S
    control = "\n".join([amp.set_pair(tilt, code), amp.biased_check(code),
                         f"tran {STEP_S} {stop + 20 * STEP_S} 0 {STEP_S}", "wrdata twotone_wave.txt v(rf_out)"])
    log = amp.simulate("twotone", amp.deck(f"two tones at tilt code {tilt}, depth code {code}", source, "rload rf_out 0 50",
                                           control, code, tilt))
    amp.bias_currents(log, [code])

    wave = spice.read_wrdata(amp.work_dir() / "twotone_wave.txt", columns=2)
    lower_im3, upper_im3 = 2 * F_ONE - F_TWO, 2 * F_TWO - F_ONE
    amplitudes = tones.tone_amplitude(wave[:, 0], wave[:, 1], [F_ONE, F_TWO, lower_im3, upper_im3], SETTLE_S, stop)
    one, two, im3_low, im3_high = (tones.tone_dbm(amplitude) for amplitude in amplitudes)

    # Take the worse side: each IM3 product against its nearer fundamental
    iip3 = min(linearity.iip3_dbm(TONE_DBM, one, im3_low), linearity.iip3_dbm(TONE_DBM, two, im3_high))
    amp.report(f"fundamentals {one:.2f} and {two:.2f} dBm, IM3 {im3_low:.2f} and {im3_high:.2f} dBm")
    amp.figures({"code": code, "tilt": tilt, "iip3_dbm": iip3})


if __name__ == "__main__":
    amp.main(body)
