"""Divnotch stress bench"""

import os
from concurrent.futures import ThreadPoolExecutor

import amp
from measure import stress

TONE_DBM = -10.0
TONES_HZ = (amp.F_LOW, 30e9, amp.F_HIGH)
WINDOW_S = 2e-9
MAX_WINDOWS = 6
SETTLE_V = 0.010
STEP_S = 0.5e-12

# The sweep of all 16 depth codes at ff_cold (doc/records.rst, Stress against code) peaks at code 0,
# with codes 1 to 5 within 6 mV, and falls with the code above them
SWEEP_CODES = (0, 2)

# Collector, base and emitter of every HBT kind, one unit each
DEVICES = {
    "q1": ("xdut.xinput.casc1", "xdut.b1", "xdut.e1"),
    "q2": ("xdut.x", "xdut.b2", "xdut.xinput.casc1"),
    "qd1": ("xdut.ibias1", "xdut.xinput.bd1", "0"),
    "q3": ("xdut.xsecond.y", "xdut.xsecond.b3", "xdut.e3"),
    "q4": ("xdut.z", "xdut.b4", "xdut.xsecond.y"),
    "qd2": ("xdut.mirror2", "xdut.xsecond.bd2", "0"),
    "q5": ("xdut.xbuffer.c5", "xdut.xbuffer.b5", "xdut.xbuffer.e5"),
    "qr": ("xdut.ibias3", "xdut.xbuffer.br", "xdut.xbuffer.er"),
}


# Drains of the tilt bank's switches, which carry Z's swing through their MIMs when off
SWITCH_DRAINS = ("xdut.xtilt.d0", "xdut.xtilt.d1", "xdut.xtilt.d2")


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def junctions():
    """let lines for the three junction voltages of every device."""
    lines = []
    for device, (collector, base, emitter) in DEVICES.items():
        c, b, e = voltage(collector), voltage(base), voltage(emitter)
        lines += [f"let vce_{device} = {c} - {e}", f"let vcb_{device} = {c} - {b}", f"let veb_{device} = {e} - {b}"]
    return lines


def window(index):
    """Lines that measure one envelope window's worst collector-emitter peak."""
    start, end = (index - 1) * WINDOW_S, index * WINDOW_S
    lines = junctions()
    for device in DEVICES:
        lines.append(f"meas tran window_{device} max vce_{device} from={start:.6g} to={end:.6g}")
    first = next(iter(DEVICES))
    lines.append(f"let window_peak = window_{first}")
    for device in list(DEVICES)[1:]:
        lines += [f"if window_{device} > window_peak", f"let window_peak = window_{device}", "end"]
    lines += [f'echo "stress_window{index} = $&window_peak"',
              f"if abs(window_peak - before) <= {SETTLE_V}", "let settled = 1", "end",
              "let before = window_peak"]
    return lines


def control(tilt, code):
    # The loop state is set after the first pause, because a vector made before the transient stays in the op plot
    nodes = sorted({node for terminals in DEVICES.values() for node in terminals if node != "0"} | set(SWITCH_DRAINS))
    lines = [amp.set_pair(tilt, code), amp.biased_check(code),
             "option method=gear reltol=1e-3",
             "save " + " ".join(voltage(node) for node in nodes),
             f"stop when time > {WINDOW_S:.6g}",
             f"tran {STEP_S} {MAX_WINDOWS * WINDOW_S:.6g} 0 {STEP_S}",
             "let settled = 0", "let before = -100",
             *window(1)]

    # Run on window by window until the peak repeats
    for index in range(2, MAX_WINDOWS + 1):
        lines += ["if settled = 0", "delete all", f"stop when time > {index * WINDOW_S:.6g}", "resume",
                  *window(index), "end"]

    lines += junctions()
    for kind in stress.KINDS:
        for device in DEVICES:
            lines += [f"let peak = vecmax({kind}_{device})", f'echo "peak_{kind}_{device} = $&peak"']
    for index, node in enumerate(SWITCH_DRAINS):
        lines += [f"let peak = vecmax(abs(v({node})))", f'echo "switch_drain{index} = $&peak"']
    return "\n".join(lines)


def run_code(tilt, code):
    source, _ = amp.source_lines([(frequency, TONE_DBM) for frequency in TONES_HZ])
    log = amp.simulate(f"stress_code{code}", amp.deck(f"full drive at tilt code {tilt}, depth code {code}", source,
                                                      "rload rf_out 0 50", control(tilt, code), code, tilt))
    amp.bias_currents(log, [code])
    windows = stress.window_peaks(log)
    if not stress.settled(windows, SETTLE_V):
        raise amp.MeasureError(f"code {code}: the peak did not settle within {MAX_WINDOWS} windows "
                               f"({', '.join(f'{peak:.4f}' for peak in windows)} V)")
    amp.report(f"code {code}: window peaks {', '.join(f'{peak:.4f}' for peak in windows)} V")
    drains = amp.code_values(log, "switch", range(len(SWITCH_DRAINS)), "drain")
    amp.report(f"code {code}: tilt switch drain peaks " + ", ".join(f"{value:.3f}" for value in drains.values())
               + " V against the thick-oxide switch's 3.3 V")
    return stress.device_peaks(log, DEVICES)


def body():
    given = os.environ.get("SIGNOFF_CODE")
    tilt, picked = amp.trimmed_pair()
    codes = [picked] if given is not None else sorted({picked, *SWEEP_CODES})

    # Run the codes side by side, one ngspice each, at the picked tilt code
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        peaks = dict(zip(codes, pool.map(lambda code: run_code(tilt, code), codes)))

    values = {"code": picked, "tilt": tilt}
    for kind in stress.KINDS:
        value, device, code = stress.worst(peaks, kind)
        values[f"{kind}_max_v"] = value
        values[f"{kind}_code"] = code
        amp.report(f"worst {kind} {value:.4f} V in {device} at code {code}")
        for each in codes:
            amp.report(f"  code {each}: " + ", ".join(f"{name} {peak:.3f}" for name, peak in peaks[each][kind].items()))
    values["vce_q5_v"] = max(peaks[code]["vce"]["q5"] for code in codes)
    amp.figures(values)


if __name__ == "__main__":
    amp.main(body)
