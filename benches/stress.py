"""Divnotch stress bench"""

import os
from concurrent.futures import ThreadPoolExecutor

import amp
from measure import stress

TONE_DBM = -10.0
TONES_HZ = (amp.F_LOW, 30e9, amp.F_HIGH)

# Every tone is a whole multiple of 0.5 GHz, so the drive repeats every 2 ns and each window holds one period
WINDOW_S = 2e-9
MAX_WINDOWS = 6
SETTLE_V = 0.010

# Both cases start at full amplitude at t = 0. The zero-phase case starts every sine at zero and runs
# window by window until its peak settles. The aligned case puts the crests of all three on one instant,
# 1.5 ns in, and runs to 3 ns, past the crest near 2.7 ns where Q4 once cut off and left y to C2.
CRESTS_S = {"zero": None, "aligned": 1.5e-9}
ALIGNED_STOP_S = 3e-9

# The finest step that CI's time allows. From 0.0625 to 0.03125 ps the aligned peak at ff_cold still
# rises by 31 to 46 mV, so the peak has not converged to 20 mV (doc/records.rst, Time step of the
# stress bench), and each halving doubles the run time.
STEP_S = 0.03125e-12

# Collector, base and emitter of every HBT kind, one unit each
DEVICES = {
    "q1": ("xdut.xinput.casc1", "xdut.b1", "xdut.e1"),
    "q2": ("xdut.x", "xdut.b2", "xdut.xinput.casc1"),
    "qd1": ("xdut.ibias1", "xdut.xinput.bd1", "0"),
    "q3": ("xdut.xsecond.y", "xdut.xsecond.b3", "xdut.e3"),
    "q4": ("xdut.z", "xdut.b4", "xdut.xsecond.y"),
    "qc3": ("xdut.xsecond.y", "xdut.xsecond.bc", "xdut.e3"),
    "qd2": ("xdut.mirror2", "xdut.xsecond.bd2", "0"),
    "q5": ("xdut.xbuffer.c5", "xdut.xbuffer.b5", "xdut.xbuffer.e5"),
    "qr": ("xdut.ibias3", "xdut.xbuffer.br", "xdut.xbuffer.er"),
}

# Drains of the tilt bank's switches, which carry Z's swing through their MIMs when off
SWITCH_DRAINS = ("xdut.xtilt.d0", "xdut.xtilt.d1", "xdut.xtilt.d2")


def integration():
    """(step, method): the bench's own, or a step and method that the step record passes.

    The method comes as trap=1 or trap=0, because signoff writes each given value into the
    deck's header as a parameter, which must be a number."""
    step, method = STEP_S, "gear"
    given_step, given_trap = os.environ.get("SIGNOFF_STEP"), os.environ.get("SIGNOFF_TRAP")
    if given_step is not None:
        try:
            step = float(given_step)
        except ValueError:
            step = None
        if step is None or not 1e-15 <= step <= 1e-12:
            raise amp.MeasureError(f"SIGNOFF_STEP is {given_step!r}, not a time step from 1 fs to 1 ps")
    if given_trap is not None:
        if given_trap not in ("0", "0.0", "1", "1.0"):
            raise amp.MeasureError(f"SIGNOFF_TRAP is {given_trap!r}, not 0 (gear) or 1 (trap)")
        method = "trap" if float(given_trap) else "gear"
    if given_step is not None or given_trap is not None:
        amp.report(f"step {step * 1e12:g} ps, {method}")
    return step, method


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


def control(tilt, code, step, method, windowed=True):
    # The loop state is set after the first pause, because a vector made before the transient stays in the op plot.
    # Each pause waits on the clock node rather than on time, because a stop on time sets a breakpoint, and
    # restarting from it under full drive ended in 'Timestep too small' in Q1.
    nodes = sorted({node for terminals in DEVICES.values() for node in terminals if node != "0"} | set(SWITCH_DRAINS))
    lines = [amp.set_pair(tilt, code), amp.biased_check(code),
             f"option method={method} reltol=1e-3",
             "save v(clock) " + " ".join(voltage(node) for node in nodes)]
    if not windowed:
        lines.append(f"tran {step:.6g} {ALIGNED_STOP_S:.6g} 0 {step:.6g}")
    else:
        lines += [f"stop when v(clock) > {WINDOW_S:.6g}",
                  f"tran {step:.6g} {MAX_WINDOWS * WINDOW_S:.6g} 0 {step:.6g}",
                  "let settled = 0", "let before = -100",
                  *window(1)]

        # Run on window by window until the peak repeats
        for index in range(2, MAX_WINDOWS + 1):
            lines += ["if settled = 0", "delete all", f"stop when v(clock) > {index * WINDOW_S:.6g}", "resume",
                      *window(index), "end"]

    lines += junctions()
    for kind in stress.KINDS:
        for device in DEVICES:
            lines += [f"let peak = vecmax({kind}_{device})", f'echo "peak_{kind}_{device} = $&peak"']
    for index, node in enumerate(SWITCH_DRAINS):
        lines += [f"let peak = vecmax(abs(v({node})))", f'echo "switch_drain{index} = $&peak"']
    return "\n".join(lines)


def run_case(tilt, code, case, step, method):
    source, _ = amp.source_lines([(frequency, TONE_DBM) for frequency in TONES_HZ], CRESTS_S[case])
    title = f"full drive, {case} case, at tilt code {tilt}, depth code {code}"
    windowed = CRESTS_S[case] is None
    load = "rload rf_out 0 50\nbclock clock 0 v=time"
    log = amp.simulate(f"stress_{case}_code{code}",
                       amp.deck(title, source, load, control(tilt, code, step, method, windowed), code, tilt))
    amp.bias_currents(log, [code])
    if windowed:
        windows = stress.window_peaks(log)
        if not stress.settled(windows, SETTLE_V):
            raise amp.MeasureError(f"code {code}, {case} case: the peak did not settle within {MAX_WINDOWS} windows "
                                   f"({', '.join(f'{peak:.4f}' for peak in windows)} V)")
        amp.report(f"code {code}, {case} case: window peaks {', '.join(f'{peak:.4f}' for peak in windows)} V")
    else:
        amp.report(f"code {code}, {case} case: run to {ALIGNED_STOP_S * 1e9:g} ns")
    drains = amp.code_values(log, "switch", range(len(SWITCH_DRAINS)), "drain")
    amp.report(f"code {code}, {case} case: tilt switch drain peaks "
               + ", ".join(f"{value:.3f}" for value in drains.values()) + " V against the thick-oxide switch's 3.3 V")
    return stress.device_peaks(log, DEVICES)


def body():
    step, method = integration()
    # Judge the picked pair alone. The sweep of all 16 depth codes at ff_cold (doc/records.rst, Stress
    # against code) peaks at code 0, 5 mV above the picked code 1, and falls with the code.
    tilt, picked = amp.trimmed_pair()
    runs = [(picked, case) for case in CRESTS_S]

    # Run both cases side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        found = pool.map(lambda run: run_case(tilt, *run, step, method), runs)
        peaks = dict(zip(runs, found))

    values = {"code": picked, "tilt": tilt}
    for kind in stress.KINDS:
        value, device, (code, case) = stress.worst(peaks, kind)
        values[f"{kind}_max_v"] = value
        amp.report(f"worst {kind} {value:.4f} V in {device} at code {code}, {case} case")
        for run in runs:
            amp.report(f"  code {run[0]}, {run[1]}: "
                       + ", ".join(f"{name} {peak:.3f}" for name, peak in peaks[run][kind].items()))
    for case in CRESTS_S:
        values[f"vce_{case}_v"] = stress.worst({run: peaks[run] for run in runs if run[1] == case}, "vce")[0]
    values["vce_q5_v"] = max(peaks[run]["vce"]["q5"] for run in runs)
    amp.figures(values)


if __name__ == "__main__":
    amp.main(body)
