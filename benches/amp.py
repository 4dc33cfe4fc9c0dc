"""Divnotch command benches: shared test fixture"""

import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import bands, bias, noise, spice, trim  # noqa: E402
from measure.netlist import fingers_merged  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CODES = range(16)
TILT_CODES = range(8)
# The tilt step of the trim runs at the middle depth code, and decks start at
# the tilt bank's middle code, which balances the bands at typical
TILT_DEPTH = 8
TILT_MIDDLE = 4
# Stability runs at the tilt bank's end codes too
TILT_ENDS = (0, 7)
DEPTH_ENDS = (0, 15)
F_LOW = 24.5e9
F_HIGH = 36.5e9
SUPPLY_MIN_MA = 5.0

# Q3's emitter strap carries the stage-2 current
STAGE2_BRANCH = "l.xdut.lwire_e3#branch"

# The reference's core current is read across RCORE. A resistor of the same
# size on its own source gives RCORE's value at the corner and temperature.
CORE_SENSE = "xdut.xreference.core_sense"
CALIBRATION = "vcal rcal 0 dc 0.12\nxrcal rcal 0 0 rppd w=2e-6 l=14.4e-6 m=1 b=0"
CALIBRATION_V = 0.12

# Bias nodes near their operating point, shared with the startup deck. ngspice's
# own start puts every thermal node at zero rise, and from there the first Newton
# steps give a thermal node that is not a number. Started near the bias, the
# operating point needs no homotopy. The DAC's switch nodes follow the code and
# are left to the solver.
BIAS_START = ROOT / "benches" / "bias_start.spice"
NODESET = re.compile(r"v\(xdut\.([\w.]+)\)=(\{vdd(?:-[\d.]+)?\}|[\d.]+)")

# The reference gates near their started state, which the startup deck forces its own way
REFERENCE_GATES_ABOVE_GROUND = {"xreference.ngate": 0.85}
REFERENCE_GATES_BELOW_SUPPLY = {"xreference.pgate": 0.97}

# Merged netlists already written by this process
MERGED = {}
MERGE_LOCK = threading.Lock()

# Thermal rise of each HBT at its operating point, by block
THERMAL_RISE_K = {"xinput": 2.0, "xsecond": 1.5, "xbuffer": 12.0}


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def vdd():
    return float(setting("VDD"))


def work_dir():
    folder = Path(setting("DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def report(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def trim_levels(code, bits=4):
    """Static pin voltages for one code, LSB first."""
    return [vdd() if code >> bit & 1 else 0.0 for bit in range(bits)]


def given_code(text, name="CODE", codes=CODES):
    # signoff passes --at code=7 on as 7.0
    try:
        number = float(text)
    except ValueError:
        number = None
    if number is None or not number.is_integer() or number not in codes:
        raise MeasureError(f"SIGNOFF_{name} is {text!r}, not a code from {codes[0]} to {codes[-1]}")
    report(f"{name.lower()} code {int(number)} from SIGNOFF_{name}")
    return int(number)


def given(name, codes):
    """The code that signoff passes as SIGNOFF_NAME (--at name=N), or None where the trim picks it."""
    value = os.environ.get(f"SIGNOFF_{name}")
    return None if value is None else given_code(value, name, codes)


def set_code(code):
    """Control lines that put one depth code on the trim pins."""
    return "\n".join(f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(trim_levels(code)))


def set_tilt(tilt):
    """Control lines that put one tilt code on the tilt pins."""
    return "\n".join(f"alter vttrim{bit} dc = {level}" for bit, level in enumerate(trim_levels(tilt, 3)))


def set_pair(tilt, code):
    return set_tilt(tilt) + "\n" + set_code(code)


def block_instances():
    """{instance: subcircuit} of the blocks in the hand-written top level."""
    found = {}
    for line in (ROOT / "spice" / "divnotch.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("lna_"):
            found[words[0].lower()] = words[-1]
    return found


def thermal_nodes(netlist_text):
    """Thermal node of every npn13G2 in the blocks of the top level, with its expected rise."""
    cells = {cell: instance for instance, cell in block_instances().items()}
    found, cell = {}, None
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif cell in cells and words[0].startswith("x") and "npn13g2" in words:
            instance = cells[cell]
            if instance not in THERMAL_RISE_K:
                raise MeasureError(f"{cell} holds HBTs but has no thermal rise estimate")
            # Bracketed names of schematic netlists stay at ngspice's own start
            if re.fullmatch(r"x\w+", words[0]):
                found[f"xdut.{instance}.{words[0]}.t"] = THERMAL_RISE_K[instance]
    if not found:
        raise MeasureError("the netlist holds no npn13G2 in the blocks of the top level")
    return found


def bias_start(path=BIAS_START):
    """({node: volts above ground}, {node: volts below the supply}) from the shared .nodeset file."""
    above, below = {}, {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        found = [NODESET.fullmatch(word) for word in words[1:]]
        if words[0] != ".nodeset" or len(words) < 2 or not all(found):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        for match in found:
            node, value = match.groups()
            if value.startswith("{"):
                below[node] = float(value[5:-1] or 0)
            else:
                above[node] = float(value)
    if not above or not below:
        raise MeasureError(f"{path} holds no bias starting values")
    return above, below


def nodesets():
    """.nodeset lines that start the operating point near the bias."""
    above, below = bias_start()
    above.update(REFERENCE_GATES_ABOVE_GROUND)
    below.update(REFERENCE_GATES_BELOW_SUPPLY)
    lines = [f".nodeset v(xdut.{node})={value:.4g}" for node, value in above.items()]
    lines += [f".nodeset v(xdut.{node})={vdd() - value:.4g}" for node, value in below.items()]
    netlist = Path(setting("NETLIST")).read_text()
    lines += [f".nodeset v({node})={rise:g}" for node, rise in thermal_nodes(netlist).items()]
    return "\n".join(lines)


def merged_netlist():
    """The extracted netlist with the parallel fingers of every MOS merged, and its path."""
    # Magic extracts each finger of the bias devices as its own instance, and
    # their PSP evaluations take most of each time step. One instance with m is
    # exact while no mismatch is drawn. Decks run side by side share one file.
    source = Path(setting("NETLIST"))
    path = work_dir() / "cells_merged.spice"
    with MERGE_LOCK:
        if MERGED.get(path) == source:
            return path
        if "_mismatch" in Path(setting("HEADER")).read_text():
            report("mismatch models in use, so the MOS fingers stay separate instances")
            return source
        text, fingers, instances = fingers_merged(source.read_text())
        path.write_text(text)
        MERGED[path] = source
        report(f"{fingers} MOS fingers merged into {instances} instances")
        return path


def deck(title, source, load, control, code=15, tilt=TILT_MIDDLE):
    """A deck around the whole amplifier with pads, supply and both trims' drive."""
    pins = "\n".join(f"vtrim{bit} trim_drive{bit} 0 dc {level}\nrtrim{bit} trim_drive{bit} trim{bit} 1k"
                     for bit, level in enumerate(trim_levels(code)))
    pins += "\n" + "\n".join(f"vttrim{bit} ttrim_drive{bit} 0 dc {level}\nrttrim{bit} ttrim_drive{bit} ttrim{bit} 1k"
                              for bit, level in enumerate(trim_levels(tilt, 3)))
    return f"""* {title}
.include {setting("HEADER")}
.include {merged_netlist()}
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/divnotch.spice

vdd vcc 0 dc {vdd()}
xdut rf_in rf_out trim0 trim1 trim2 trim3 ttrim0 ttrim1 ttrim2 vcc 0 divnotch
xpad_in rf_in 0 cparasitic c=30f
xpad_out rf_out 0 cparasitic c=30f
{pins}
{CALIBRATION}
{nodesets()}

{source}
{load}

.control
set wr_singlescale
{control}
.endc
.end
"""


def emf_peak(dbm, r_ohm=50.0):
    """Open-circuit peak voltage of a source that delivers dbm to a matched load."""
    return np.sqrt(8 * r_ohm * 1e-3 * 10 ** (dbm / 10))


def crest_phase_deg(frequency, crest_s):
    """Phase of a sine source, in degrees from 0 to 360, that puts its crest at crest_s."""
    return (90.0 - 360.0 * frequency * crest_s) % 360.0


def source_lines(tones_dbm, crest_s=None):
    """Series sine sources, one for each tone, behind 50 ohm; the first carries the AC stimulus.

    Each sine starts at zero at t = 0, or with the phase that puts every crest at crest_s."""
    lines, node = [], "0"
    for index, (frequency, dbm) in enumerate(tones_dbm):
        top = f"tone{index}"
        stimulus = " ac 1" if index == 0 else ""
        phase = "" if crest_s is None else f" 0 0 {crest_phase_deg(frequency, crest_s):.6f}"
        lines.append(f"vtone{index} {top} {node} dc 0{stimulus} sin(0 {emf_peak(dbm):.6g} {frequency:.6g}{phase})")
        node = top
    lines.append(f"rsource {node} rf_in 50")
    return "\n".join(lines), node


def biased_check(code, key="code"):
    """Control lines that print the operating supply, stage-2 and reference core currents of one run.

    The run is named KEY and a number, the depth code unless KEY names other runs."""
    label = f"{key}{code}"
    return "\n".join([
        "op",
        "let supply_ma = -1000*i(vdd)",
        f"let stage2_ma = 1000*{STAGE2_BRANCH}",
        f"let core_ua = -1e6*v({CORE_SENSE})*i(vcal)/{CALIBRATION_V}",
        f'echo "supply_ma_{label} = $&supply_ma"',
        f'echo "stage2_ma_{label} = $&stage2_ma"',
        f'echo "core_ua_{label} = $&core_ua"',
    ])


def code_values(log, name, codes=CODES, key="code"):
    """Values that the control lines echoed as NAME_KEYN = value, one for each code."""
    found = {}
    for code, value in re.findall(rf"^{name}_{key}(\d+) = (.*)$", log, re.M):
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise MeasureError(f"code {code}: {name} {value!r} is not a number") from None
    if sorted(found) != sorted(codes):
        raise MeasureError(f"{name} found for codes {sorted(found)}, expected {sorted(codes)}")
    return found


def supply_currents(log, codes=CODES, key="code"):
    """Operating supply current per code; the amplifier must be biased at every one."""
    found = code_values(log, "supply_ma", codes, key)
    for code, current in found.items():
        if not current > SUPPLY_MIN_MA:
            raise MeasureError(f"{key} {code}: operating supply current {current:.3g} mA, so the bias did not start")
    return found


def bias_currents(log, codes=CODES, key="code", depth=None):
    """Operating supply current per run, after the stage-2 current of every run is checked.

    Runs named by depth code take that code's mirror value; runs named by other
    codes (KEY) sit at the depth code DEPTH, one for all or a map from run to code."""
    supply = supply_currents(log, codes, key)
    stage2 = code_values(log, "stage2_ma", codes, key)
    core = code_values(log, "core_ua", codes, key)
    if key == "code":
        found = bias.ratios(stage2, core)
    else:
        found = {}
        for code in codes:
            at = depth[code] if isinstance(depth, dict) else depth
            try:
                found[code] = bias.ratios({at: stage2[code]}, {at: core[code]})[at]
            except MeasureError as error:
                raise MeasureError(f"{key} {code}: {error}") from None
    for code, ratio in found.items():
        report(f"{key} {code}: stage-2 current {ratio:.3f} times the mirrors' value")
    return supply


def simulate(name, text):
    folder = work_dir()
    path = folder / f"{name}.sp"
    path.write_text(text)
    report(f"ngspice {path.name}")
    return spice.run(path, folder / f"{name}.log", cwd=folder)


# An EMF of 2 behind 50 ohm makes v(rf_out) across 50 ohm equal S21
S21_SOURCE = "vsource src 0 dc 0 ac 2\nrsource src rf_in 50"


def tilt_sweep():
    """S21 at both band centres at every tilt code, at the depth code of the tilt step."""
    control = []
    for tilt in TILT_CODES:
        control += [set_pair(tilt, TILT_DEPTH), biased_check(tilt, "tilt"),
                    f"ac lin 13 {F_LOW} {F_HIGH}", f"wrdata tilt_code{tilt}.txt v(rf_out)"]
    log = simulate("tilt", deck("tilt sweep", S21_SOURCE, "rload rf_out 0 50", "\n".join(control), TILT_DEPTH))
    bias_currents(log, TILT_CODES, "tilt", TILT_DEPTH)
    rows = []
    for tilt in TILT_CODES:
        data = spice.read_wrdata(work_dir() / f"tilt_code{tilt}.txt", columns=3)
        s21_db = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
        rows.append({"code": tilt, "s21_low_db": float(np.interp(F_LOW, data[:, 0], s21_db)),
                     "s21_high_db": float(np.interp(F_HIGH, data[:, 0], s21_db))})
    return rows


def pick_tilt(rows):
    tilt = trim.pick_tilt(rows)
    report(f"tilt code {tilt}, the best balance at depth code {TILT_DEPTH}")
    return tilt


def trimmed_tilt():
    """The tilt code from the trim's first step, or the given one."""
    tilt = given("TILT", TILT_CODES)
    return pick_tilt(tilt_sweep()) if tilt is None else tilt


def ac_sweep(tilt):
    """S21 from 20 to 42 GHz at every depth code at one tilt code, with its band figures, and the log."""
    control = [set_tilt(tilt)]
    for code in CODES:
        control += [set_code(code), biased_check(code), "ac lin 221 20g 42g",
                    f"wrdata trim_code{code}.txt v(rf_out)"]
    log = simulate("trim", deck(f"depth sweep at tilt code {tilt}", S21_SOURCE, "rload rf_out 0 50",
                                "\n".join(control), tilt=tilt))
    bias_currents(log)
    rows = []
    for code in CODES:
        data = spice.read_wrdata(work_dir() / f"trim_code{code}.txt", columns=3)
        s21_db = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
        rows.append({"code": code, **bands.band_figures(data[:, 0], s21_db, F_LOW, F_HIGH)})
    return rows, log


def trimmed_pair():
    """(tilt, depth) codes that the two-step trim picks; a given code replaces its step."""
    code = given("CODE", CODES)
    tilt = trimmed_tilt()
    return tilt, pick(ac_sweep(tilt)[0]) if code is None else code


def noise_figures(codes=CODES, tilt=TILT_MIDDLE):
    """NF at both band centres for each code, from .noise and the gain of the same run."""
    # Noiseless source and load resistors: only the amplifier's own noise reaches the output
    control = [set_tilt(tilt)]
    for index, code in enumerate(codes):
        control += [set_code(code), biased_check(code),
                    f"noise v(rf_out) vsource lin 13 {F_LOW} {F_HIGH}",
                    f"wrdata noise_code{code}.txt noise{2 * index + 1}.onoise_spectrum",
                    f"ac lin 13 {F_LOW} {F_HIGH}",
                    f"wrdata gain_code{code}.txt v(rf_out)"]
    log = simulate("noise", deck(f"noise at each code at tilt code {tilt}",
                                 "vsource src 0 dc 0 ac 1\nrsource src rf_in 50 noisy=0",
                                 "rload rf_out 0 50 noisy=0", "\n".join(control), tilt=tilt))
    bias_currents(log, codes)
    figures = {}
    for code in codes:
        spectrum = spice.read_wrdata(work_dir() / f"noise_code{code}.txt", columns=2)
        gain = spice.read_wrdata(work_dir() / f"gain_code{code}.txt", columns=3)
        if spectrum.shape[0] != gain.shape[0] or not np.allclose(spectrum[:, 0], gain[:, 0]):
            raise MeasureError(f"code {code}: noise and gain runs have different frequencies")
        figures[code] = [noise.nf_at(gain[:, 0], spectrum[:, 1] ** 2, gain[:, 1] + 1j * gain[:, 2], frequency)
                         for frequency in (F_LOW, F_HIGH)]
    return figures


def pick(rows):
    code, step = trim.pick_code(rows)
    report(f"depth code {code}{trim.describe(step)}")
    return code


def write_table(name, rows, keys):
    lines = [",".join(keys)] + [",".join(f"{row[key]:.6g}" for key in keys) for row in rows]
    (work_dir() / f"{name}.csv").write_text("\n".join(lines) + "\n")


def figures(values):
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except MeasureError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
